# rect_voltage, attempt 1: bound by analysis and the first-cut doubler

## 1 Change

The first-cut doubler was built as planned and measured against the analytic bound on the rectified node. The cut has cross-coupled nfet_01v8 and pfet_01v8_hvt pairs with a light segment of about 300 ohm and a heavy segment of about 10 ohm for each switch (140 um NMOS, 960 um PMOS, L 0.15 um). Nothing was done to raise VRECT beyond sizing the heavy segment for low resistance.

## 2 Analysis

At 0.85 V per side the two sources together give 1.7 V of open-circuit amplitude across the coil ends, behind 2 x (16 + 4.26) = 40.5 ohm, which is resistive at 13.56 MHz because the coils are series-tuned. The cross-coupled bridge latches after each current reversal and holds the coil ends at the rails until the loop current trips it, so the differential terminal voltage is a square wave between +VRECT and -VRECT. Its fundamental is 4/pi x VRECT. The tuned network passes only the fundamental, so the loop current is sinusoidal with amplitude I1 = (1.7 V - 4/pi x VRECT) / 40.5 ohm, and real power flows into the bridge only while I1 is positive. Hence

VRECT <= pi/4 x 1.7 V = 1.335 V

at any load. The rectified loop current gives the DC output, Iout = 2/pi x I1, so at 1 mA the loop needs I1 = 1.571 mA and even lossless switches give

VRECT = pi/4 x (1.7 V - 1.571 mA x 40.5 ohm) = 1.285 V.

The specification's 1.40 V at 0.85 V per side and 1 mA lies 115 mV above what a latching bridge can reach with ideal switches. Only a bridge whose terminal voltage departs from a square wave (switches that conduct one way only and release the coil ends between conduction intervals) can exceed the bound, and such a bridge has the threshold drop that the cross-coupled architecture removes.

## 3 Run and figure

The bare doubler was simulated from the schematic with the 1 nF storage, the field and coil network of the testbenches at 0.85 V per side, 1 pF of wire load on each coil end and a 1 mA DC sink on VRECT, heavy range, started settled. The run is `python3 scripts/bridge_sweep.py heavy --corners tt,ss_cold --pmos hvt --heavy 1`, which measures over the last 20 carrier periods of a 6 us run.

The figures below come from that run.

| Corner | VRECT (V) | Ripple (mV) | Efficiency (%) |
|---|---|---|---|
| tt | 1.232 | 42 | 77.5 |
| ss_cold | 1.247 | 18 | 88.0 |

VRECT sits 38 to 53 mV below the 1.285 V of ideal switches, which is the drop across the conducting devices, and 150 mV below the specification's 1.40 V. The row is not met.
