# field_loss, attempt 1: two-stage brown-out comparator on a 9/14 tap of VOUT

## 1 Change

A VOUT brown-out detector was added to the POR. VOUT was divided by 9/14 (3.5 Mohm in 14 strips of res_high_po, with 0.47 pF and 0.21 pF of MIM across the arms) and compared with the 0.6 VREF tap of the reference divider, so the detector tripped at 1.12 V. The comparator was a five-transistor first stage (nfet_01v8 pair of 4 um by 1 um, 0.75 uA tail, pfet_01v8_lvt mirror) followed by a pfet_01v8_lvt common-source stage of 2 um by 1 um into a 0.375 uA sink. Its output was a fourth input of the release gate, so it asserted reset through the release delay's discharge.

## 2 Run and figure

The figures come from the schematic, through `signoff sim` of the field_loss testbench at 0.85 V per side and heavy = 1, on a work-folder copy of signoff/gratwin.toml that names the candidate POR. The testbench was the committed one.

| Corner | vout_min_released (V) |
|---|---|
| tt | 1.048 |
| ss_cold | 1.050 |

ff_hot was not run. The row (at least 1.10 V) is not met.

## 3 Cause

The first stage's output rested at VRECT, 50 mV of input overdrive away from the threshold, and had to fall by about 0.6 V into about 20 fF (mostly the second stage's gate) before the second stage turned on. At ss and -40 C the second stage switched about 70 ns after VOUT crossed 1.12 V, and VOUT fell at up to 2.8 V/us during that time (section 3 of attempt 3).
