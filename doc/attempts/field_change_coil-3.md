# Clamped coil ends, attempt 3: a lower set point

This record is attempt 3 for the rows field_change_coil, field_change_over_rect and field_change_under_vss.

## 1 Result

A set point 60 mV lower takes about 50 mV off the voltage across the coil ends, but it costs limiter_leakage its margin: 1.074 uA at ff_hot against 1 uA. It was not taken. The rows stay missed with the tree's figures (section 4).

## 2 What was changed

While clamping, the voltage across the coil ends is the clamped VRECT plus both excursions, so each millivolt off the set point comes off it. The lower arm of the sense divider was lengthened from 3 times 3250 um to 3 times 3727 um (ratio 0.727 against 0.699) and its capacitor cut from 18 to 16.8 um square to keep the tap compensated, which moves the set point from 1.71 to 1.65 V at tt. The shunt half was the landed one of the time, the sense half that of this issue with 4 pF of hold.

## 3 Runs

`signoff sim signoff/gratwin.toml field_change --corner tt --at amp=0.85 --at heavy=0,1` and `signoff sim signoff/gratwin.toml limiter_leak --corner tt,ss_cold,ff_hot` on a work-folder copy of the tree with the variant cell, schematic limiter with the extracted doubler core.

## 4 Figures

The variant's figures at tt are given below, with those of the tree that was taken (coil shunt, 5.7 kohm, lvt VRECT shunt, 2 pF of hold), from `signoff sim signoff/gratwin.toml field_change --corner tt,ss_cold,ff_hot --at amp=0.85 --at heavy=0,1` on commit 8f17125.

| Case | Range | Across (V) | Above VRECT (V) | Below VSS (V) | VRECT clamped (V) |
|---|---|---|---|---|---|
| Set point 1.65 V, tt | light | 2.576 | 0.726 | 0.173 | 1.667 |
| Set point 1.65 V, tt | heavy | 2.053 | 0.240 | 0.234 | 1.669 |
| Tree, tt | light | 2.021 | 0.095 | 0.219 | 1.707 |
| Tree, tt | heavy | 2.050 | 0.231 | 0.210 | 1.708 |
| Tree, ss_cold | light | 2.000 | 0.091 | 0.199 | 1.711 |
| Tree, ss_cold | heavy | 2.022 | 0.169 | 0.210 | 1.715 |
| Tree, ff_hot | light | 2.043 | 0.101 | 0.235 | 1.707 |
| Tree, ff_hot | heavy | 2.006 | 0.205 | 0.159 | 1.708 |

limiter_leak on the variant gave 0.801, 0.621 and 1.074 uA at tt, ss_cold and ff_hot, and up to 1.087 uA in the 30 samples at tt. Below the set point the ceiling diode carries the amplifier's pull-down current, which grows as VRECT comes nearer the set point, and the fast path idles at about thirteen times that current. Lowering the set point with the tree's coil shunt would need that idle current cut first, for example by a pull-down that is off below the set point.
