# rect_voltage, attempt 2: weaker heavy segment to leave the latched mode

## 1 Change

The latched bound of 1.285 V at 1 mA (attempt 1) holds only while the bridge latches. If the NMOS and PMOS thresholds add up to more than VRECT, the coil ends are released between conduction intervals and the terminal voltage is no longer a square wave. The heavy segment was made weaker, from 1.4 down to 0.25 of the first cut (196 um down to 35 um NMOS, 1344 um down to 240 um PMOS), so that the loop current stays below the latch's trip current and the released mode appears.

## 2 Run

The bare doubler was simulated from the schematic behind the testbenches' field and coil network at 0.85 V per side with a 1 mA DC sink on VRECT, heavy range, light segment at 0.5 of the first cut, started settled. The commands are `python3 scripts/bridge_sweep.py heavy --pmos hvt --corners tt,ss_cold,ff_hot --heavy 0.25,0.35,0.5,0.7 --light 0.5` and the same with `--heavy 1.0,1.4`. The figure is the mean VRECT over the last 20 carrier periods.

## 3 Figure

The table below gives VRECT for each heavy-segment scale.

| Heavy scale | tt (V) | ss_cold (V) | ff_hot (V) | Lowest (V) |
|---|---|---|---|---|
| 0.25 | 1.205 | 1.315 | 1.285 | 1.205 |
| 0.35 | 1.217 | 1.328 | 1.188 | 1.188 |
| 0.5 | 1.230 | 1.237 | 1.208 | 1.208 |
| 0.7 | 1.236 | 1.241 | 1.220 | 1.220 |
| 1 | 1.233 | 1.247 | 1.222 | 1.222 |
| 1.4 | 1.221 | 1.247 | 1.213 | 1.213 |

The released mode appears only where the thresholds are high (ss_cold at 0.25 and 0.35) or the segment weakest (ff_hot at 0.25), and lifts VRECT above the latched bound to at most 1.328 V, still 72 mV short of 1.40 V. It never appears at tt, where the weak segments lose more in conduction and fall below the latched figures. The best VRECT that holds at every corner is 1.220 V at scale 0.7, which the doubler keeps. The row is not met.
