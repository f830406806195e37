# POR design notes

## 1 Design

The comparator sees 0.6 of VREF, taken from a 20 Mohm divider that draws 60 nA from VREF, against a tap of VRECT. The VRECT divider has three arms of 19, 23 and 7 strips. A switch shorts the lower arm while reset is asserted, so the tap ratio is about 23/42 for the release and 30/49 for the assert. The hysteresis is therefore a ratio, and the comparator offset moves both thresholds together. The inputs sit near 0.72 V, which leaves room for the tail at 1.16 V and -40 C. The first stage has low-threshold PMOS loads, and its mirror output is on the reference side, so a starved stage at low VRECT reads as below threshold.

A VREF-good detector compares VREF with two low-threshold gate-source drops (0.64 V at ff and 85 C, 0.80 V at tt, 0.98 V at ss and -40 C). The release needs the comparator, VREF good and no dropout. Once released, DROP is ignored. A 30 nA current into 0.2 pF gives a release delay of 3 to 5 us. RST_N comes from an inverter on VOUT.

## 2 Results

The figures come from the schematic, made by `signoff sim signoff/gratwin.toml por --corner CORNER`, which runs the 30 mismatch samples of the rows. The bench uses the bias, ldo and vout_cap cells of the project, with the LDO unloaded. The results are given in the following table.

| Corner | release_v | hysteresis_v | Assert point |
|---|---|---|---|
| tt | 1.308 to 1.325 V | 137 to 141 mV | 1.168 to 1.185 V |
| ss_cold | 1.316 to 1.335 V | 140 to 145 mV | 1.175 to 1.191 V |
| ff_hot | 1.298 to 1.317 V | 135 to 139 mV | 1.162 to 1.179 V |

The release spread is 17 to 19 mV at each corner, 37 mV over all three. One run takes about 2 s. The cell draws about 2.2 uA from VRECT at 1.5 V, including the 1 uA of IBP, in a bench with an ideal IBP source.

## 3 Failures met

**Comparator polarity at low VRECT.** The first comparator had its mirror output on the divided-VRECT side. Below about 1 V the starved stage pulled that node low and the comparator read above threshold at 0.82 V. The output now sits on the reference side.

**PMOS threshold at -40 C.** pfet_01v8 loads of 4 um fingers need 1.15 V of gate drive for 0.5 uA at ss and -40 C, which starved the first stage near the assert point and shrank the hysteresis to 89 mV. The loads and mirrors are now pfet_01v8_lvt.

**Model bins.** pfet_01v8 at 1 um by 8 um has no valid model at ss (negative Pclm). Weak current sources are stacks of four 1 um by 2 um devices.

**VREF-good threshold.** A standard NMOS over a low-threshold diode set the threshold at 1.10 V at ss and -40 C, too close to VREF. Both devices are now low-threshold.

## 4 Not done

The POR has not been run on its own with the bias cell missing. With VREF held at 0 for 20 us and then ramped, the whole front end releases reset only once VREF is good (vref_late bench, VREF at release 1.199 V at every corner, whole sign-off run, schematic).
