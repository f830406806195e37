# field_loss, attempt 2: symmetric comparator on a 3/4 tap of VOUT

## 1 Change

The detector of attempt 1 was rebuilt. VOUT is divided by 3/4 (3.6 Mohm in 12 strips, 0.6 pF and 0.2 pF of MIM) against the 0.7 VREF tap of the reference divider, which raises the slope seen at the comparator's input from 0.64 to 0.75 of VOUT's and gives the tail more headroom. The 0.7 VREF tap got 0.2 pF against kickback. The comparator became a symmetric one with a 1 uA tail: two diode loads, a mirror from each, and one high-impedance output that rests at VSS. A pfet_01v8_lvt from VRECT to released_b, driven by the detector, was added so that the assertion does not wait for the release delay's capacitor to discharge.

## 2 Runs and figures

The figures come from the schematic. The first row is `signoff sim -j 2 signoff/gratwin.toml field_loss brownout por --corner tt,ss_cold,ff_hot` on commit e88ded6, which carries the comparator with unity mirrors and without the bypass. The other rows come from the same testbench on a work-folder configuration that names the candidate POR.

| Variant | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| Unity mirrors (commit e88ded6) | 1.0666 | 1.0833 | 1.0616 |
| Output mirrors doubled, bypass, skewed output inverter | 1.0591 | 1.0495 | not run |
| Unity mirrors, bypass | not run | 1.0808 | not run |
| Unity mirrors, bypass, skewed output inverter | not run | 1.0803 | not run |

The row is not met. The detector drew 2.3 uA, so the POR came to 4.6 uA with IBP at tt (a work-folder testbench of the POR alone at VRECT 1.55 V), above its budget of 4 uA.

## 3 Cause

The output mirror on the tap side turns off slowly, because its diode node discharges through its own falling current. Doubling the output mirrors doubled that node's capacitance and made the ss_cold case 34 mV worse. The bypass and the inverter skew changed nothing measurable, so the delay lies in the comparator, not in the logic.
