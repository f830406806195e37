# POR design notes

## 1 Design

The comparator sees 0.6 of VREF, taken from a 20 Mohm divider that draws 60 nA from VREF, against a tap of VRECT. The VRECT divider has three arms of 19, 23 and 7 strips. A switch shorts the lower arm while reset is asserted, so the tap ratio is about 23/42 for the release and 30/49 for the assert. The hysteresis is therefore a ratio, and the comparator offset moves both thresholds together. The inputs sit near 0.72 V, which leaves room for the tail at 1.16 V and -40 C. The first stage has low-threshold PMOS loads, and its mirror output is on the reference side, so a starved stage at low VRECT reads as below threshold.

A VREF-good detector compares VREF with two low-threshold gate-source drops (0.64 V at ff and 85 C, 0.80 V at tt, 0.98 V at ss and -40 C). The release needs the comparator, VREF good, no dropout and VOUT above the brown-out threshold. Once released, DROP is ignored. A 30 nA current into 0.2 pF gives a release delay of 3 to 5 us. RST_N comes from an inverter on VOUT.

## 2 VOUT brown-out detector

The brown-out detector watches VOUT itself, because a field loss or a brown-out at full load can take VOUT below 1.10 V while VRECT is still above the comparator's assert point. VOUT is divided by 3/4 in twelve strips of res_high_po (3.6 Mohm, 0.33 uA) and compared with the 0.7 VREF tap of the reference divider, so the detector trips at 1.12 V. MIM capacitors of 0.6 pF and 0.2 pF across the two arms set the same ratio at high frequency, so the tap follows a fast fall of VOUT without the arms' RC lag. The 0.7 VREF tap carries 0.2 pF against the comparator's kickback.

The comparator is a five-transistor stage with a 1 uA tail, whose output bo_m is on the reference side. The tap side therefore acts on bo_m without a mirror in the path. bo_m rests within 50 mV of VRECT, where it drives only a pfet_01v8_lvt of 0.42 um by 1 um into a 250 nA sink, so the second stage draws no current until it trips. Its inverted output bo_ok is a fourth input of the release gate. When VOUT falls below 1.12 V it pulls the gate's output high, which empties the release delay's capacitor within about 1 ns, and a pfet_01v8_lvt also pulls released_b high directly. The release then waits for VOUT to recover and for the full release delay. Before the first release the detector acts only as a release condition, and the dropout flag already holds the release until VOUT is within about 30 mV of VREF.

The ports are unchanged. The table gives the cell's supply currents at VRECT 1.55 V and VOUT 1.2 V with reset released, from a work-folder testbench of the POR alone with an ideal 1 uA IBP source (schematic). The VRECT figure includes the 1 uA of IBP.

| Corner | VRECT (uA) | VOUT (uA) | VREF (nA) |
|---|---|---|---|
| tt | 3.21 | 0.33 | 60 |
| ss_cold | 3.09 | 0.31 | 56 |
| ff_hot | 4.13 | 0.37 | 66 |

The POR therefore draws 3.5 uA at tt, including IBP, against its budget of 4 uA. Before the detector it drew 2.25 uA in the same testbench.

## 3 Results

The threshold figures come from the schematic, made by `signoff sim -j 2 signoff/gratwin.toml field_loss brownout por --corner tt,ss_cold,ff_hot` on commit a94a404, which runs the 30 mismatch samples of the rows. The por testbench uses the bias, ldo and vout_cap cells of the project, with the LDO unloaded. The table gives the range over the samples.

| Corner | release_v | hysteresis_v | Assert point |
|---|---|---|---|
| tt | 1.303 to 1.324 V | 138 to 141 mV | 1.164 to 1.184 V |
| ss_cold | 1.314 to 1.333 V | 140 to 146 mV | 1.170 to 1.190 V |
| ff_hot | 1.293 to 1.316 V | 136 to 139 mV | 1.157 to 1.178 V |

The detector does not move these points, because VOUT stays above 1.12 V until VRECT is below the assert point in the slow ramp of the por testbench. The lowest release, 1.2928 V at ff_hot sample 29, is 2.8 mV above the specification's 1.29 V.

The next table gives the brown-out and field-loss rows from the same run. Both print the lowest VOUT while reset is released.

| Corner | brownout (0.72 V per side) | field_loss (0.85 V per side, 1 mA) |
|---|---|---|
| tt | 1.1472 V | 1.0655 V |
| ss_cold | 1.1121 V | 1.0746 V |
| ff_hot | 1.1448 V | 1.0643 V |

The brownout row (at least 1.10 V) is now met at every corner, against 1.075 V at ss_cold before. The field_loss row (at least 1.10 V) is missed at every corner. After the field falls, the latched bridge returns 1.5 to 4 mA from VRECT into the coil, so VOUT crosses 1.12 V at 2.5 to 2.8 V/us, and the detector responds 15 to 40 ns later. Three attempts are recorded in doc/attempts (field_loss-1 to field_loss-3), with the limit that they found.

The last table gives the other rows that the detector can move, from `signoff sim -j 2 signoff/gratwin.toml ldo_dc ldo_loop quiescent slow_ramp startup --corner tt,ss_cold,ff_hot` and `signoff sim -j 2 signoff/gratwin.toml regulation field_dip vref_late frontend --corner tt,ss_cold,ff_hot`, both on commit a94a404 (schematic). Every one is met.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, heavy = 0 (us) | 11.38 | 15.01 | 10.15 |
| startup_range_high (us) | 11.38 | 15.02 | 10.16 |
| dip_recovery (us) | 9.44 | 11.47 | 8.59 |
| vref_late_release, lowest of 0.85 and 2.0 V (V) | 1.1993 | 1.1993 | 1.1989 |
| reset_held, lowest over the regulation runs (V) | 1.1494 | 1.1323 | 1.1451 |
| quiescent, both ranges (uA) | 25.07 to 25.11 | 18.32 | 30.03 to 34.57 |

The quiescent current at tt rose from 20.3 to 25.1 uA, of which 1.3 uA is the detector and 3.5 uA the LDO's larger tail, against the specification's 50 uA.

## 4 Failures met

**Comparator polarity at low VRECT.** The first comparator had its mirror output on the divided-VRECT side. Below about 1 V the starved stage pulled that node low and the comparator read above threshold at 0.82 V. The output now sits on the reference side.

**PMOS threshold at -40 C.** pfet_01v8 loads of 4 um fingers need 1.15 V of gate drive for 0.5 uA at ss and -40 C, which starved the first stage near the assert point and shrank the hysteresis to 89 mV. The loads and mirrors are now pfet_01v8_lvt.

**Model bins.** pfet_01v8 at 1 um by 8 um has no valid model at ss (negative Pclm). Weak current sources are stacks of four 1 um by 2 um devices.

**VREF-good threshold.** A standard NMOS over a low-threshold diode set the threshold at 1.10 V at ss and -40 C, too close to VREF. Both devices are now low-threshold.

**Recentred thresholds on the latched trough.** A work copy raised the release to about 1.33 V and the falling threshold to about 1.21 V (upper arm 0.850 of the middle arm, lower arm 6 strips) with an input pair of four times the area, and widened the brown-out detector as in field_loss attempt 4. Its por run (`signoff sim signoff/gratwin.toml por --corner tt,ss_cold,ff_hot -j 3` in the work copy, 30 samples, schematic) gave release 1.3088 to 1.3462 V and hysteresis 122.4 to 134.2 mV, inside both limits by 18.8 and 15.8 mV, but the falling threshold at ff_hot, 1.186 to 1.198 V, lay within the latched bridge's 1 mA trough, and its regulation run at ff_hot (`signoff sim signoff/gratwin.toml regulation --corner ff_hot --at amp=0.85 --at heavy=1`, extracted core) ended with RST_N at 0 V (reset_held missed). Cause: the trough (1.2020 V at ff_hot, section 5) leaves no room for a higher falling threshold. Fix: the thresholds were not taken; section 5 gives the bound.

**Brown-out detector speed.** The first two detectors asserted 40 to 70 ns after VOUT crossed 1.12 V and gave 1.048 to 1.083 V in the field_loss testbench. The causes and the fixes are in the note on the brown-out detector and in the attempt records.

## 5 100 samples at another seed, and recentring

`make por_100` runs scripts/por_margins.py, which runs `signoff sim signoff/gratwin.toml por --corner tt,ss_cold,ff_hot --samples 100 --seed 4242 -j 2` and writes every sample to doc/sweeps/por_mismatch_100.csv and each corner's spread to doc/sweeps/por_margins_100.csv. It is outside CI. The run below is on commit 220395d, whose POR is the one of section 3 (schematic). The falling threshold of a sample is its release less its hysteresis.

| Corner | Release (V) | Release sigma (mV) | Hysteresis (mV) | Highest falling threshold (V) | Least margin to the release limits (mV) | Least margin to the hysteresis limits (mV) |
|---|---|---|---|---|---|---|
| tt | 1.2983 to 1.3329 | 5.25 | 137.4 to 141.5 | 1.1920 | 8.3 | 8.5 |
| ss_cold | 1.3078 to 1.3416 | 5.25 | 140.5 to 146.1 | 1.1975 | 17.8 | 3.9 |
| ff_hot | 1.2893 to 1.3248 | 5.37 | 135.1 to 138.5 | 1.1864 | -0.7 | 11.5 |

One sample at ff_hot (sample 42420022, 1.2893 V) is under the specification's 1.29 V, as the design review found with the same seed. The row's own 30 samples stay inside (section 3). The script exits with an error after recording, because signoff sim reports that sample.

The lowest VRECT trough at 0.85 V per side was measured with a work copy of the efficiency testbenches that adds the least VRECT over the same 20 periods (build/scratch, not committed; `signoff sim` at the three corners on commit 220395d, extracted core). The heavy range at 1 mA gave 1.2168, 1.2295 and 1.2020 V at tt, ss_cold and ff_hot, and the light range at its 50 uA limit 1.3657, 1.4073 and 1.3292 V. A falling threshold 20 mV under the lowest trough must therefore stay at or below 1.182 V at ff_hot, 1.197 V at tt and 1.210 V at ss_cold. Today's highest falling threshold at ff_hot, 1.1864 V, is 15.6 mV under the trough.

Recentring as finding 24 asks needs every sample's release at or above 1.305 V and every hysteresis at or below 135 mV. At ff_hot the release must rise by at least 15.7 mV while the falling threshold falls by at least 4.4 mV, so the hysteresis must grow by at least 20 mV there, to about 155 mV, against the 135 mV bound. A comparator of four times the input area, tried in the work copy of section 4, brings the release sigma to about 3 mV (its 30-sample run, schematic), which still needs a hysteresis of about 138 mV at ff_hot, and the hysteresis runs 5 to 9 mV higher at ss_cold than at ff_hot. On the latched bridge's trough the recentring is therefore not open, and the POR is unchanged. It needs the active heavy range's headroom, which did not land (rect_voltage attempt 4), and it stays in signoff/pending.

## 6 Not done

The POR has not been run on its own with the bias cell missing. The detector's offset under mismatch is not judged by any row, and the detector was not run at the crossed corners other than in the field_loss testbench (section 3). The field_loss row stays unmet.
