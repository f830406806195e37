# Clamped coil ends, attempt 2: the coil shunt's gate held through the commutation

This record is attempt 2 for the rows field_change_coil, field_change_over_rect and field_change_under_vss.

## 1 Result

The heavy range's voltage across the coil ends fell from 2.105 to 2.017 V at tt and the light range's rose from 2.028 to 2.065 V. Neither reaches 1.95 V, and the variant was not taken.

## 2 What was changed

Attempt 1 left the heavy range at 2.09 V because the fast path follows VRECT's 80 mV dip at each commutation and turns the shunts off just as the coil current needs a path. The coil shunt's gate was taken from the shunt gate through 10 kohm, which with its own gate capacitance holds it for about 15 ns, while the VRECT shunt kept the fast gate. Two forms were run: with the 1.9 kohm fast-path load (a) and with 5.7 kohm (b). Both had the sense half of this issue (hold ceiling, 4 pF hold, let-go).

## 3 Runs

`signoff sim signoff/gratwin.toml field_change --corner tt --at amp=0.85 --at heavy=0,1` on work-folder copies of the tree with the variant cell, schematic limiter with the extracted doubler core.

## 4 Figures

The clamped window at 2.0 V per side at tt is given below, against the same sense half without the gate resistor.

| Variant | Range | Across (V) | Above VRECT (V) | Below VSS (V) | VRECT peak in the rise (V) |
|---|---|---|---|---|---|
| No gate resistor, 1.9 kohm | light | 2.028 | 0.123 | 0.220 | 1.882 |
| No gate resistor, 1.9 kohm | heavy | 2.105 | 0.255 | 0.233 | 1.839 |
| (a) 10 kohm, 1.9 kohm | light | 2.065 | 0.103 | 0.249 | 1.883 |
| (a) 10 kohm, 1.9 kohm | heavy | 2.017 | 0.192 | 0.179 | 1.876 |
| (b) 10 kohm, 5.7 kohm | light | 2.018 | 0.094 | 0.215 | 1.834 |
| (b) 10 kohm, 5.7 kohm | heavy | 2.024 | 0.182 | 0.177 | 1.815 |
| No gate resistor, 5.7 kohm | light | 1.986 | 0.086 | 0.190 | 1.832 |
| No gate resistor, 5.7 kohm | heavy | 2.059 | 0.228 | 0.212 | 1.795 |

The held gate trades the heavy range's commutation against the light range, whose coil shunt then answers the carrier more slowly. The 5.7 kohm load without the gate resistor was kept.
