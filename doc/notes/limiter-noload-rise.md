# No-load field rise after a range change

## 1 Case

With no load on VOUT, the field rises from 0.85 to 2.0 V per side in the light range at 20 us, holds 4 us and falls back. RANGE then goes high at 29 us and VRECT falls from about 1.47 to 1.30 V. A second rise at 32 us peaked VRECT at 1.9683 V (tt), 1.9393 V (ss_cold) and 1.9667 V (ff_hot), and at 1.9635 V (ss and 85 C) and 1.9495 V (ff and -40 C), against 1.95 V. These figures are from `signoff sim` of the field_change_noload testbench (benches note, section 17) on commit 69ab145, schematic limiter, extracted core. The field_change testbench never reached the case, since it starts settled and loaded and makes one rise.

## 2 Cause

Two effects add up in limiter_sense.

- The let-go's memory lasted about 20 us. The clamp 6 us before the second rise had armed it, and it lifted hold through the ceiling diode while VRECT rose. At tt hold rose by 100 mV over the second rise against 65 mV over the first, unarmed one.
- Below the set point nothing but the floor sink's few nA pulls hold down. Just before the second rise, after the fall at the range change, the fast device's Vsg (VRECT less hold) was 0.399 V at tt, against 0.42 V settled in the heavy range from field-on (the case's first report; not rerun here). At ss and 85 C, with the 50 fF memory of section 4, it was 0.291 V, against 0.361 V at rest in the light range before the first rise of the same run. The fast path therefore started further from its onset.

## 3 Fix

The memory capacitor is about 25 fF in place of 0.2 pF. Once VRECT has left the set point the memory now lasts about 1.5 us at tt (from far rising to the let-go's gate rising, in a work copy with this memory), about as long as the let-go took to act in the field_change runs of the earlier cell, and the let-go is off before a later rise that comes after that. The figures after the fix are in the limiter note, section 2.

## 4 Tried and not taken

Each was run as `signoff sim` of field_change_noload on a work copy of the limiter at tt, unless another corner is named.

| Change | Peak over the second rise | Why it was dropped |
|---|---|---|
| Slope detector (a diode with a capacitor to VSS and its mirrors) that empties the memory on a rise and enables a pull-down of hold on a fall | 2.69 uA in limiter_leak at ff_hot | Its mirrors were of different width and length bins, so the fall comparator sat on at DC and pulled hold down. |
| The same with equal fingers | 1.9647 V | The fall of 0.17 V took the fall comparator's node from 1.45 to 1.07 V only, and its switch, a standard PMOS whose threshold is near 0.85 V, needed it within about 0.1 V of VSS. On the rise its rise node stayed under 0.1 V. |
| Rise detector that empties the memory | 1.9452 V | It gained 23 mV of the 44 mV that the short memory below gained; its waveform was not examined. |
| Memory capacitor of 25 fF alone, 50 fF alone | 1.9243 V, 1.9254 V | 50 fF gave 1.9612 V at ss and 85 C, where the memory still lifted hold at the second rise. 25 fF is the fix. |
| Capacitor of 0.4 pF from VRECT through a low-threshold PMOS diode onto hold, carrying the floor sink | 1.9590 V; 1.9121 V with the 25 fF memory | After any rise its node stays high for tens of us, so hold lost its sink, and the first rise from field-on peaked 1.9376 V against 1.9131 V. |
| The same carrying a third of the floor sink | 1.9311 V with the 25 fF memory | Its node never came back low enough to conduct at the range change. |

## 5 Not mended

Hold still does not follow a fall of VRECT below the set point: only the floor sink of about 5 nA pulls it down, at about 3 mV/us. The row is met by the shorter memory alone.
