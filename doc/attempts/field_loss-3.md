# field_loss, attempt 3: single-stage detector with a leak-free second stage

## 1 Change

The symmetric comparator of attempt 2 was replaced by a five-transistor first stage (1 uA tail) whose output, bo_m, is on the reference side. The tap side acts on bo_m directly, with no mirror in the path. bo_m rests within 50 mV of VRECT, where it drives only a pfet_01v8_lvt of 0.42 um by 1 um into a 250 nA sink, so the second stage draws nothing until it trips. This is the design now committed (commit a94a404). The POR draws 3.5 uA with IBP at tt (4.5 uA at ff_hot) in the work-folder testbench of attempt 2.

## 2 Runs and figures

The figures come from the schematic. The committed design's figures are from `signoff sim -j 2 signoff/gratwin.toml field_loss brownout por --corner tt,ss_cold,ff_hot` on commit a94a404, and the variants' from the same testbench on a work-folder configuration.

| Variant | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| Second stage 0.42 um by 0.35 um, 125 nA sink | 1.0796 | not run | error |
| Same, 250 nA sink | not run | 1.0891 | error |
| Second stage pfet_01v8, 0.42 um by 0.35 um, 125 nA sink | not run | not run | 1.0486 |
| Committed: 0.42 um by 1 um pfet_01v8_lvt, 250 nA sink | 1.0655 | 1.0746 | 1.0643 |

The short low-threshold second stage leaked enough at ff and 85 C to hold its output high at the operating point, so reset asserted at the start and the testbench printed its error for a case not reached. The standard-threshold device needs a larger swing of bo_m and was slower. The row is not met, and its best figure over the three corners is that of the committed design.

## 3 Limit found

The fall of VOUT through 1.12 V is not the 1 V/us of the 1 mA load on 1 nF. As the field collapses, the latched bridge returns 1.5 to 4 mA from VRECT into the coil (the doubler's output current from 4.02 to 4.09 us at tt), so VRECT and VOUT fall at 2.5 to 2.8 V/us through the threshold, and at about 1 V/us only after that. The detectors of the three attempts respond 15 to 60 ns after VOUT crosses 1.12 V, which costs 40 to 70 mV. To assert by 1.10 V, the whole path must respond within about 7 ns of the crossing. A level comparator on about 1 uA, the POR's remaining budget, integrates its input ramp for 15 ns or more into nodes of 5 to 10 fF. Raising the threshold is not open either, because the LDO's 1 us load-ramp low point is 1.131 V at ss_cold (regulation testbench at 0.85 V per side and heavy = 1), and a legal step must never reach the detector. A lead term on the tap (an over-compensated divider) would anticipate the fall, but the carrier ripple on VOUT (up to 45 mV peak to peak at 1.3 V per side and 1 mA) has slopes of the same size, so it would trip the detector in regulation.
