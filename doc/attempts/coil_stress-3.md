# Coil-end stress, attempt 3: coil-end clamps referenced to the held node and to VRECT

This record is attempt 3 for the rows coil_stress, coil_over_rect and coil_under_vss.

## 1 Result

The rows are not met. Variant 3, a coil-end clamp gated by VRECT with standard-threshold sense devices, lowers the voltage across the coil ends by 0.13 to 0.37 V and the excursion below VSS by 0.27 to 0.31 V at every corner, and leaves the excursion above VRECT at ss_cold where it was. Its best figures at ss_cold are 2.710 V across the coil ends, 1.100 V above VRECT and 0.420 V below VSS (whole sign-off run, section 4). It was placed in the limiter, but it slows the start at 0.85 V per side at ss_cold past the windows of the regulation and field-dip testbenches, so it was taken out again. The two variants with the sense gate on hold failed.

## 2 What was changed

Attempt 2 showed two faults of a coil-end clamp gated by VRECT: it acts during the cold start and slows the charge of the storage capacitor, and in the clamped state it holds the high coil end a whole sense threshold above VRECT. Its low-threshold sense devices also leaked at ff_hot. Three variants of the same clamp pair (two nfet_01v8 of 400 um from the coil ends to VSS on a shared gate node, pulled down by 20 kohm) were tried, each with other sense devices.

1. Sense gate on hold. The sense devices of attempt 2 (pfet_01v8_lvt, W 10 um, L 0.35 um) take their gate from the limiter's held node instead of VRECT, and the clamps are 0.25 um long to leak less. Below the set point the amplifier pulls hold up to VRECT, so the clamp should stay off, and while clamping hold sits about 1 V under VRECT, so the clamp should take the surplus at the coil ends with the limiter's own loop setting how hard.
2. Sense gate on hold, two thresholds. As variant 1, with a diode-connected pfet_01v8 in series with each sense device and both standard threshold (W 10 um, L 0.25 um), so the clamp arms about one threshold higher.
3. Sense gate on VRECT, standard threshold. As attempt 2, with pfet_01v8 sense devices (W 10 um, L 0.15 um) in place of the low-threshold ones and 0.15 um clamps. The clamp then fires only on a large overshoot, which is the cold start, and leaks less.

## 3 Runs

Every figure comes from the schematic. Each variant cell was run with `signoff sim` on a work-folder copy of signoff/gratwin.toml that names the variant limiter, with the testbenches of the work tree. The stress figures come from the clamp testbench at 2.0 V per side and heavy = 0. On the committed tree the stress maxima at heavy = 1 equal those at heavy = 0, because they fall before reset releases. The clamped-state figures come from a work-folder copy of the clamp testbench's ramp run that also prints the maxima from 1.5 to 3 us.

## 4 Figures

The stress figures of the variants and of the committed tree before this attempt are given below (clamp testbench, heavy = 0). Vcoil is clamp.vcoil_max, over is clamp.over_rect_max, under is clamp.under_vss_max and VRECT is clamp.vrect_max.

| Variant | Corner | Vcoil (V) | Over (V) | Under (V) | VRECT peak (V) |
|---|---|---|---|---|---|
| Committed tree | tt | 2.677 | 0.971 | 0.645 | 1.743 |
| Committed tree | ss_cold | 2.853 | 1.100 | 0.703 | 1.784 |
| Committed tree | ff_hot | 2.666 | 0.869 | 0.558 | 1.725 |
| 1, sense gate on hold | tt | 1.714 | 0.895 | 0.344 | 1.338 |
| 1, sense gate on hold | ss_cold | 1.661 | 0.975 | 0.373 | 1.354 |
| 1, sense gate on hold | ff_hot | 1.750 | 0.816 | 0.273 | 1.325 |
| 2, on hold, two thresholds | tt | 2.675 | 0.952 | 0.629 | 1.744 |
| 2, on hold, two thresholds | ss_cold | 2.834 | 1.075 | 0.691 | 1.784 |
| 2, on hold, two thresholds | ff_hot | 2.626 | 0.852 | 0.532 | 1.725 |
| 3, on VRECT, standard threshold | tt | 2.511 | 0.880 | 0.337 | 1.736 |
| 3, on VRECT, standard threshold | ss_cold | 2.710 | 1.100 | 0.433 | 1.788 |
| 3, on VRECT, standard threshold | ff_hot | 2.294 | 0.773 | 0.251 | 1.712 |

The figures of the variants on other testbenches are given below.

| Figure | Corner | Committed tree | Variant 1 | Variant 2 | Variant 3 | Limit |
|---|---|---|---|---|---|---|
| limiter_leak.current_ua | tt | 0.404 uA | 0.427 uA | 0.404 uA | 0.405 uA | at most 1 uA |
| limiter_leak.current_ua | ss_cold | 0.349 uA | 0.349 uA | 0.349 uA | 0.349 uA | at most 1 uA |
| limiter_leak.current_ua | ff_hot | 0.500 uA | 3.333 uA | 0.501 uA | 0.648 uA | at most 1 uA |
| light.efficiency_pct, 0.85 V | ff_hot | 57.83 % | | | 57.61 % | at least 55 % |
| startup.ready_us, 0.85 V, heavy 0 | ss_cold | 14.90 us | | | 16.53 us | at most 20 us |

In the clamped state (1.5 to 3 us) at ss_cold, variant 2 left the coil end 0.858 V above VRECT, against 0.855 V on the committed tree.

Variant 3 was then placed in circuits/limiter.spice, and the whole sign-off run `signoff run signoff/gratwin.toml -j 2` (schematic) was made on it. Its figures for the rows that it touches are given below.

| Row | Worst figure | Where | Limit | Status |
|---|---|---|---|---|
| coil_stress | 2.710 V | ss_cold, heavy 1 | at most 1.95 V | missed, as before |
| coil_over_rect | 1.100 V | ss_cold, heavy 1 | at most 0.3 V | missed, as before |
| coil_under_vss | 0.420 V | ss_cold, heavy 1 | at most 0.3 V | missed (met at ff_hot, 0.251 V) |
| clamp | 1.788 V | ss_cold, heavy 1 | at most 1.95 V | met |
| limiter_leakage | 0.648 uA | ff_hot | at most 1 uA | met |
| light_efficiency | 57.61 % | ff_hot | at least 55 % | met |
| heavy_efficiency | 82.24 % | ff_hot | at least 60 % | met |
| limiter_carrier_margin | 54.9 deg | ss_cold, heavy 1 | at least 45 deg | met |
| clamp_step_running | 1.796 V | ss_cold, heavy 0 | at most 1.95 V | met |
| startup | 16.48 us | ss_cold | at most 20 us | met, 14.90 us before |
| regulation, step_low, step_high, reset_held | none | ss_cold, 0.85 V | | reset not released by 16 us |
| dip_recovery | none | ss_cold | | no release by 15.5 us |

In the heavy-range run at ff_hot the largest voltage across the coil ends, 2.541 V, came after the light-range run's 4 us, so there the heavy range set the row's figure. Variant 1 was not run beyond the clamp and leakage testbenches, because it failed as a limiter.

## 5 Limits found

Variant 1 fails as a limiter. At field-on the VREF follower puts hold near 0.7 V, so the clamp arms once a coil end passes about 1.2 V, well under the level at which the fast path arms (about 1.5 V on VRECT). It then holds the coil ends, and VRECT stays near 1.33 V (mean 1.331, 1.342 and 1.317 V at tt, ss_cold and ff_hot) until the amplifier lifts hold, which takes it far longer than the 4 us run. Its low-threshold sense devices, with hold a little under VRECT in the leakage testbench, leak 3.3 uA at ff_hot. Variant 2 arms one threshold higher and hardly fires, so its figures stay within 40 mV of the committed tree's.

Variant 3 leaves the excursion above VRECT at ss_cold unchanged at 1.100 V. That maximum comes at 0.65 us with VRECT near 0.75 V. There the clamp's gate can rise only about a junction drop above VRECT, since the sense devices' drains sit in the VRECT well, and the figure was not examined further. The variant slows the start at 0.85 V per side by 1.6 us at ss_cold, so it also acts during that start.

The three attempts together bound what the limiter can do at the coil ends. A clamp sensed against VRECT holds the high coil end about one threshold above VRECT, and a clamp sensed against hold either arms before the fast path and stops the start or does not fire. The first microsecond needs strong conduction into VRECT and VSS before VRECT exists, which is a change of the bridge ("Coil-end stress, attempt 1", section 4).
