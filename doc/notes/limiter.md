# Limiter design notes

## 1 Design

The limiter shunts the rectified node (VRECT) and both coil ends to VSS. A 0.70 divider of VRECT is compared with VREF by an NMOS pair in weak inversion. Its output current is scaled by ten into a 4 Mohm load with a dead zone of about 110 nA, so the load voltage stays near zero until the divided node comes within a few tens of millivolts of VREF. That voltage drives a degenerated NMOS whose current is mirrored into a diode, and the diode voltage is the common gate of a 400 um shunt on VRECT and two 100 um shunts on the coil ends. A second input device, gated by a diode voltage of 0.55 to 0.75 V, takes over the reference side while VREF is absent. The bias comes from a VREF-gated stack of long NMOS devices, so it is present as soon as VREF is, and from a 12 Mohm resistor, which keeps the coarse path alive without VREF. A 5 pF capacitor from VRECT to the shunt gate adds a fast path.

The cell is split into limiter_sense and limiter_shunt, so that the limiter_loop testbench can open the loop at the shunt gate.

## 2 Results

Every figure below comes from the schematic, with the corner named in the row, and was made by `signoff sim signoff/gratwin.toml BENCH --corner CORNER` (clamp with `--at amp=2.0`). The DC figures come from a plain ngspice sweep of the cell alone in build/limiter_por.

The DC transfer of the cell alone is given in the following table.

| Corner | Current at 1.55 V | VRECT at 1 uA | VRECT at 25 mA |
|---|---|---|---|
| tt | 0.52 uA | 1.67 V | 1.74 V |
| ss_cold | 0.43 uA | 1.70 V | 1.75 V |
| ff_hot | 0.73 uA | 1.64 V | 1.72 V |

The current at 1.55 V is the limiter_leak figure (coil ends latched). The 25 mA points were taken before the fast path and the VREF-gated bias were added, and may have moved by a few millivolts.

The testbench figures are given in the following table.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| limiter_leak.current_ua | 0.515 | 0.433 | 0.733 | at most 1 |
| limiter_loop.phase_margin, 1 mA | 53.1 deg | 45.7 deg | 63.8 deg | at least 45 |
| limiter_loop.phase_margin, 25 mA | -54.6 deg | -54.2 deg | -48.2 deg | at least 45 |
| clamp.vrect_max | 2.231 V | 2.268 V | 2.166 V | at most 1.95 |
| clamp.vrect_mean | 1.665 V | 1.708 V | 1.626 V | |
| clamp.vcoil_max | 3.26 V | 3.29 V | 3.26 V | at most 1.95 |
| clamp.over_rect_max | 0.925 V | 1.110 V | 0.966 V | at most 0.3 |
| clamp.under_vss_max | 0.402 V | 0.461 V | 0.373 V | at most 0.3 |
| clamp.step_vrect_max | 2.221 V | 2.290 V | 2.163 V | at most 1.95 |

The clamp figures are the same in both ranges, because reset is still asserted during the 4 us run and the range stays light.

## 3 Failures met

**Bias too slow at field-on.** With the first bias, a 12 Mohm resistor into a PMOS diode, VRECT reached 2.65 V before the limiter did anything. The distributed capacitance of the resistor and the gate area of a slow PMOS mirror kept the error stage unbiased for about 1 us. The tail now also takes a VREF-gated stack, and the mirror uses low-threshold PMOS devices. The peak fell to about 2.2 V.

**PMOS shunt leakage.** A 600 um pfet_01v8 shunt at 0.15 um leaks 9.4 uA at ff and 85 C with its gate at VRECT. The shunts are NMOS, which leak about 2 pA/um there.

**Mismatched mirror bins.** A pfet_01v8 of 5 um by 1 um carries less current than one of 0.5 um by 1 um at the same bias. Every mirror in the cell now uses fingers of equal width.

**Low-threshold mirror leakage.** With 0.5 um low-threshold PMOS in the error mirror, drain-induced barrier lowering made the 10-finger output carry 76 times the diode current at ff and 85 C, and the limiter drew 300 uA at 1.55 V. The mirror length is now 1 um.

**Loop unstable at 25 mA.** The loop crosses over near 6 MHz with 235 degrees of phase shift at 25 mA. In the clamp bench this shows as a relaxation at the carrier rate, with 0.4 to 0.9 V of ripple on VRECT and peaks of 2.2 V. The weak-inversion error stage, the 4 Mohm load and the diode mirrors each add a pole below 20 MHz. More degeneration, more load capacitance or a larger fast-path capacitor did not bring the peak under 2.0 V. An ideal shunt of 0.5 A/V above 1.7 V, put in the same clamp deck at tt, holds VRECT at 1.737 V peak with a 1 ns field step too, so the doubler and storage allow the limit. The next design must have a proportional path with a transconductance near 0.5 S and no pole below about 50 MHz, and keep the slow, accurate loop for DC only. The sub-microampere current at 1.55 V must come from that loop holding the fast path off.

**Coil-end stress.** The coil ends swing up to 1.1 V above VRECT and 0.46 V below VSS at field-on, before the limiter acts, because the light segment of the bridge is weak. The coil-end shunts reduce the excursion below VSS from 0.95 V to 0.40 V at tt but do not bring any stress figure within its limit.

## 4 Not done

The VREF-absent clamp (vref_late) has not been run with this limiter. The limiter_loop bench opens the loop at the shunt gate only; the loop through the tuned source, the bridge and the storage capacitor is seen only in the clamp bench, through step_overshoot (0.52 to 0.58 V).
