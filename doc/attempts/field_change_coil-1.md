# Clamped coil ends, attempt 1: a coil shunt from coil end to coil end

This record is attempt 1 for the rows field_change_coil, field_change_over_rect and field_change_under_vss.

## 1 Result

The excursions above VRECT and below VSS are met at every corner in both ranges, and the voltage across the coil ends falls from 2.60 to 2.02 V in the light range at tt. The voltage across the coil ends is still 2.01 to 2.09 V against 1.95 V. The light range's carrier loop gave no figure, because its crossover fell below the testbench's lowest tone.

## 2 What was changed

The limiter's shunt half had a 200 um VRECT shunt and one 400 um shunt from each coil end to VSS, all on one gate. While the limiter clamps, the VRECT shunt's current must pass the light range's 700 ohm PMOS segment, which lifts the high coil end 0.72 V above VRECT. The coil-end shunts were replaced by one nfet_01v8_lvt of 800 um at 0.18 um from LA to LB, so that the coil current it takes passes neither the bridge nor VSS, and the VRECT shunt was cut to 80 um. The sense half was the landed one (hold pulled to VRECT below the set point, 1.9 kohm fast-path load).

## 3 Runs

`signoff sim signoff/gratwin.toml field_change --corner C --at amp=0.85 --at heavy=H` on a work tree of branch shunt (commit 1c955ca), schematic limiter with the extracted doubler core. The light range at ss_cold and ff_hot rejected its own start in that version of the testbench (VRECT drifting 12 and 22 mV in 20 periods), so those figures are the raw measures of the run log; the clamped window lies 6 us later.

## 4 Figures

The clamped window at 2.0 V per side is given below.

| Corner | Range | Across (V) | Above VRECT (V) | Below VSS (V) | VRECT clamped (V) |
|---|---|---|---|---|---|
| tt | light | 2.019 | 0.122 | 0.221 | 1.702 |
| tt | heavy | 2.090 | 0.239 | 0.235 | 1.706 |
| ss_cold | light | 2.014 | 0.097 | 0.199 | 1.726 |
| ss_cold | heavy | 2.080 | 0.190 | 0.237 | 1.734 |
| ff_hot | light | 2.034 | 0.146 | 0.238 | 1.694 |
| ff_hot | heavy | 2.025 | 0.225 | 0.167 | 1.696 |

limiter_leak gave 0.405, 0.349 and 0.539 uA and limiter_loop at 25 mA 82.0, 75.0 and 85.9 deg at tt, ss_cold and ff_hot. In the heavy range the latch holds about 5 ns after each current reversal and returns about 20 mA from VRECT, which dips 80 mV. The fast path then drops the gate from 0.87 to 0.40 V, so about 25 mA enters VRECT through the heavy switches at the flip, which sets the 2.09 V.
