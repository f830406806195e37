# LDO load-ramp low point

## 1 Failure

The LDO's low point on the 0 to 1 mA ramp with 1 us edges was 1.1108 V at ss_cold, 1.1276 V at tt and 1.1210 V at ff_hot (regulation testbench at 0.85 V per side and heavy = 1, schematic, `signoff sim -j 1 signoff/gratwin.toml regulation --corner ss_cold --at amp=0.85 --at heavy=1` on commit 48142cb for ss_cold, the whole sign-off run for the others). The locked step_low row (1.10 V) was met, but the brown-out detector at 1.12 V needs the low point at 1.13 V or more at every corner, so that a legal step never asserts reset. The low point falls about 200 ns after the ramp starts, with VRECT still at 1.32 V, so it is the loop's response at no load and not dropout.

## 2 Cause

At ss and -40 C the amplifier's tail sits at about 50 mV. The input followers and the input pair stack two low-threshold gate-source drops (0.59 V and 0.56 V) under the 1.2 V reference, so the 8 uA tail device is in triode and gives 4.5 uA. The pair then cannot pull the pass gate down fast enough. At tt and ff_hot the tail is saturated (0.13 V and 0.21 V) and the amplifier is limited by its current into the Miller capacitor and the pass gate.

## 3 Variants

Each variant was run in a work-folder testbench of the bias, ldo and vout_cap cells with VRECT forced at 1.32 V behind 1 ohm and the same ramp. It reproduces the regulation testbench's low point within 2 mV. The loop figures come from the ldo_loop testbench and the dropout and current from ldo_dc (without mismatch samples), all on work-folder copies of the cell, schematic. The least margin is the lowest of the six ldo_loop points, and the current is at VRECT 1.55 V at tt.

| Variant | Low point tt / ss_cold / ff_hot (V) | Least margin (deg) | VOUT at 1.14 V, 1 mA, ss_cold (V) | Current at tt (uA) |
|---|---|---|---|---|
| First cut | 1.1283 / 1.1124 / 1.1217 | 50.8 | 1.1071 | 16.3 |
| Minimum load 8 uA | 1.1370 / 1.1248 / 1.1306 | 51.0 | 1.1069 | 20.5 |
| Followers 4 times wider, minimum load 8 uA | 1.1373 / 1.1403 / 1.1300 | no crossing | 1.1036 | 19.6 |
| Input pair 4 times wider, minimum load 8 uA | 1.1394 / 1.1439 / 1.1326 | no crossing | 1.1038 | 19.6 |
| Tail 12 uA, gate resistor 15 kohm | 1.1479 / 1.1301 / 1.1440 | 46.7 | 1.1076 | 19.9 |
| Tail 12 uA, gate resistor 11 kohm | 1.1495 / 1.1325 / 1.1456 | 48.6 | 1.1076 | 19.9 |
| Tail 16 uA, gate resistor 15 kohm | 1.1562 / 1.1368 / 1.1536 | 41.8 | 1.1079 | 23.4 |
| Tail 12 uA, 11 kohm, followers at 0.5 uA | 1.1488 / 1.1436 / 1.1442 | 40.3 | 1.1060 | 19.2 |
| Tail 12 uA, 11 kohm, pass device 1000 um | 1.1445 / 1.1257 / 1.1408 | 40.2 | 1.1141 | 19.9 |
| Tail from a 1/25 replica of the pass device, pair 4 times wider | 1.1286 / 1.1440 / 1.1260 | negative | 1.1071 | 17.3 |
| Tail 12 uA, 11 kohm, flag tail 0.25 uA (taken) | 1.1496 / 1.1327 / 1.1457 | 48.6 | 1.1076 | 19.7 |

Wider followers or a wider pair give the tail its headroom at ss_cold, but they raise the lowest level of the pass gate, so at 1.22 V and 1 mA the pass device is in dropout at ss_cold and the loop has no unity crossing, which the ldo_stability row reads as an error. A tail that grows with the load raised the loop gain at 50 uA and 1 mA until the margin at 1.95 V was negative. A larger minimum load or tail is paid for in the quiescent budget of 20 uA at tt. A tail switched on by DROP helped by only 3 to 6 mV, because DROP rises when VOUT is already 60 mV low.

## 4 Fix

The tail is 12 uA and the gate resistor 11 kohm, and the dropout flag's tail was halved to 0.25 uA to keep the current at tt under 20 uA. The regulation testbench at ss_cold, 0.85 V per side and heavy = 1 then gives a low point of 1.131 V (commit 032d615, same command as in section 1). The carrier ripple on VOUT in the frontend testbench at tt rose from 0.0196 V to 0.0270 V of vout_dev (`signoff sim -j 2 signoff/gratwin.toml regulation field_dip vref_late frontend --corner tt,ss_cold,ff_hot` on commit a94a404, schematic), against the row's 0.040 V. That run gives a low point of 1.1323 V at ss_cold and 0.85 V per side and at least 1.1395 V everywhere else in the heavy range.
