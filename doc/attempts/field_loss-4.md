# field_loss, attempt 4: brown-out tail raised while SEL is high

## 1 Change

Section 11.1 of the architecture offers two fast detectors for the field-loss
reset once the POR's falling threshold cannot carry it (finding 28 of the
design review): the VOUT detector responding within 15 ns at 1 V/us with a
bias that may rise while SEL is high, or a fast VRECT detector near 1.26 V
armed in the heavy range. The second needs the lowest 1 mA trough at least
20 mV plus its mismatch above 1.26 V. On the latched bridge that trough is
1.215 V at ff_hot (heavy row, extracted core), so only the first is open,
and this attempt builds it.

The POR takes SEL as a port. While SEL is high the VOUT brown-out pair's
tail gains 104 units of IBP (13 uA more, 14 uA in all), and the second
stage's sink gains 750 nA. The pair's load is eight times wider and the
second stage's PMOS is an eighth of it, so the second stage trips at the
pair's balance whatever the tail, and the static trip point stays near
1.12 V in both ranges. The capacitor that holds the 0.7 VREF tap against
kickback grows from 0.2 to 0.6 pF. The divider, the thresholds and the rest
of the POR are those of the tree.

The files are in doc/attempts/field_loss-4/: por.spice, gratwin.spice (the
top cell with SEL into the POR), brownout_speed.sp (VOUT falling at 1 V/us
from a source, the detector's static trip point found on a 5 mV/us ramp) and
attempt.toml, which names the attempt's top cell as a cell, so the project's
own field_loss, brownout and regulation testbenches run on it unchanged. The
tree keeps the POR without SEL.

## 2 Runs and figures

From the project root, after `make merged`, with the extracted core:

    signoff sim doc/attempts/field_loss-4/attempt.toml field_loss --corner tt,ss_cold,ff_hot --at amp=0.85 --at heavy=1 -j 3
    signoff sim doc/attempts/field_loss-4/attempt.toml brownout_speed --corner tt,ss_cold,ff_hot --at heavy=0,1 -j 3
    signoff sim doc/attempts/field_loss-4/attempt.toml brownout --corner tt,ss_cold,ff_hot --at amp=0.72 -j 3
    signoff sim doc/attempts/field_loss-4/attempt.toml regulation --corner ss_cold,ff_hot --at amp=0.85 --at heavy=1 -j 2

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| field_loss: VOUT while RST_N high (V), this attempt | 1.0893 | 1.1013 | 1.0911 |
| field_loss: the same, tree (whole run of .ci/run on 10ac82b) | 1.0655 | 1.0746 | 1.0636 |
| Response at 1 V/us, heavy range (ns) | 14.02 | 15.59 | 14.88 |
| Response at 1 V/us, light range (ns) | 37.07 | 40.70 | 31.67 |
| Static trip point, heavy range (V) | 1.1192 | 1.1189 | 1.1199 |
| brownout: VOUT while RST_N high, 0.72 V per side (V) | 1.1460 | 1.1108 | 1.1445 |
| regulation, 0.85 V, heavy: step_low (V) | not run | 1.1324 | 1.1459 |
| regulation, 0.85 V, heavy: RST_N low point (V) | not run | 1.1324 | 1.1459 |

The figures of this attempt come from those runs on the tree of commit
226ddd9 with the attempt's files as committed here (extracted core, the other
blocks schematic; brownout_speed is the POR, bias and VOUT capacitor alone,
schematic). A first run with copies of the testbenches and without the
attempt's wire loads on the new nets gave figures within 2 mV and 2 ns of
these. The raised bias moves the
field-loss figure up by 24 to 28 mV at each corner, and the row is met at
ss_cold only. The response at 1 V/us meets the 15 ns of section 11.1 at tt
and ff_hot and misses it by 0.6 ns at ss_cold.

## 3 Limit found

The detector's response is not what sets the figure. As attempt 3 found, the
latched bridge returns 1.5 to 4 mA from VRECT into the coil as the field
collapses, so VOUT falls through 1.12 V at 2.5 to 2.8 V/us, not at the 1 V/us
of the 1 mA load. At 2.7 V/us a 14 to 16 ns response costs 38 to 43 mV, and
reaching 1.10 V needs about 7 ns from the crossing. The architecture's
15 ns at 1 V/us is set for the non-latching bridge of section 11.1, whose
heavy switches turn off before the current reverses; on the latched bridge
it is not enough. The extra 13 uA
would also count against the heavy range's quiescent budget. The tree keeps
its POR. The row stays unmet in the tree at 1.0636 V (ff_hot), and the best
worst-corner figure of the four attempts is this attempt's 1.0893 V at tt.
