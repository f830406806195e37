# No-load field rise after a range change

## 1 Case

With no load on VOUT, a change to the heavy range lowers VRECT from about 1.44 to 1.30 V, and a rise of the field to 2.0 V per side soon after it must still be clamped under 1.95 V. Two testbenches give the case (benches note, sections 17 and 18).

- field_change_noload: a rise from 0.85 to 2.0 V per side in the light range at 20 us, held 4 us and lowered, RANGE high at 29 us, and a second rise at 32 us, all with 1 us edges. On commit 69ab145 the second rise peaked VRECT at 1.9683 V (tt), 1.9393 V (ss_cold) and 1.9667 V (ff_hot), and at 1.9635 V (ss and 85 C) and 1.9495 V (ff and -40 C).
- range_step_noload: RANGE high at 20 us and a step from 0.85 to 2.0 V per side in 1 ns at 26 us. On commit 24b015b the step peaked VRECT at 1.9629 V (tt), 1.9461 V (ss_cold) and 1.9378 V (ff_hot), and at 1.9589 V (ss and 85 C) and 1.9350 V (ff and -40 C). The field_change_noload sequence with its three changes made in 1 ns (a work copy of that testbench) peaked at 1.9501 V (tt), 1.9492 V (ss and 85 C) and 1.9282 V (ff and -40 C) on the same commit.

These figures are from `signoff sim` of each testbench, schematic limiter, extracted core. The field_change testbench never reached the case, since it starts settled and loaded and makes one rise.

## 2 Cause

Two effects add up in limiter_sense.

- The let-go's memory lasted about 20 us. The clamp 6 us before the second rise of field_change_noload had armed it, and it lifted hold through the ceiling diode while VRECT rose. At tt hold rose by 100 mV over the second rise against 65 mV over the first, unarmed one.
- Below the set point nothing but the floor sink pulled hold down, about 11 nA at 1.30 V (tt), so hold fell at about 4.5 mV/us after the fall of VRECT. In range_step_noload at tt hold stood at 0.925 V just before the step, against its resting level of 0.843 V at 1.30 V (limiter alone, DC), so the fast path started about 80 mV short of its onset. After a 1 us edge the amplifier has time to pull hold down once VRECT passes the set point, but after a 1 ns step the peak comes about 0.23 us later, before it acts.

## 3 Fix

- The memory capacitor is about 25 fF in place of 0.2 pF (commit 9cb13be). Once VRECT has left the set point the memory now lasts about 1.5 us at tt, about as long as the let-go took to act in the field_change runs of the earlier cell.
- A hold return (commit fcbbe0d) compares VRECT less hold with the resting Vsg through a 20 um replica of the ceiling diode, mirrored four times against about a tenth of a tail current from the amplifier's reference side. It turns on about 20 mV above the resting level, about 1 us after a fall, and pulls hold down with two bias currents, about 60 mV/us. In range_step_noload at tt it brings hold from 0.948 V to its level within about 3 us of the range change, and hold overshoots to 0.825 V, 18 mV under the resting level, before the ceiling lifts it back (work copy with the limiter's nodes saved).

The figures after the fix are in the limiter note, section 2.

## 4 Tried and not taken

Each was run as `signoff sim` of the named testbench on a work copy of the limiter at tt, unless another corner is named.

| Change | Figure | Why it was dropped |
|---|---|---|
| Slope detector (a diode with a capacitor to VSS and its mirrors) that empties the memory on a rise and enables a pull-down of hold on a fall | 2.69 uA in limiter_leak at ff_hot | Its mirrors were of different width and length bins, so the fall comparator sat on at DC and pulled hold down. |
| The same with equal fingers | 1.9647 V, field_change_noload | The fall of 0.17 V took the fall comparator's node from 1.45 to 1.07 V only, and its switch, a standard PMOS whose threshold is near 0.85 V, needed it within about 0.1 V of VSS. On the rise its rise node stayed under 0.1 V. |
| Rise detector that empties the memory | 1.9452 V, field_change_noload | It gained 23 mV of the 44 mV that the short memory gained; its waveform was not examined. |
| Memory capacitor of 25 fF alone, 50 fF alone | 1.9243 V, 1.9254 V, field_change_noload | 50 fF gave 1.9612 V at ss and 85 C, where the memory still lifted hold at the second rise. 25 fF is the fix. |
| Capacitor of 0.4 pF from VRECT through a low-threshold PMOS diode onto hold, carrying the floor sink | 1.9590 V; 1.9121 V with the 25 fF memory, field_change_noload | After any rise its node stays high for tens of us, so hold lost its sink, and the first rise from field-on peaked 1.9376 V against 1.9131 V. |
| The same carrying a third of the floor sink | 1.9311 V with the 25 fF memory, field_change_noload | Its node never came back low enough to conduct at the range change. |
| Hold return, first cut: a 24 um replica into a comparison node against one floor-sink device, a standard PMOS switch with its body on VRECT and one bias current | 1.9272 V, range_step_noload | The comparison node fell to VSS at rest in the light range at no load, so the return stayed on there and held hold 8 mV under the unmodified cell's at 19.9 us, and the switch, with its body 0.5 V above its source, passed only about 9 nA (from hold's rate of fall). |
| Replica of 60 um against half a floor sink, low-threshold switch with its body on hold | 1.8899 V (tt), 1.9319 V (ss_cold), 1.9079 V (ff_hot), range_step_noload | The 60 um replica's drain loaded the comparison node, which took about 3 us to fall, so the 1 ns sequence rose from 1.9501 to 1.9605 V and field_change_noload from 1.924 to 1.933 V. The replica's gate coupled VRECT's rise onto hold: field_change peaked 12 to 14 mV higher, 1.8463 V in the heavy range with the switch taken out against 1.833 V. |
| Mirrored form with mirror devices of 4 um length (eight of them on the output), the reference a quarter of a tail current | 1.9656 V, range_step_noload | The mirror's input node carried about 0.3 pF of gate (from the devices' area), which the replica's few nA moved by only 50 mV in 5 us, so the return had not acted by the step. limiter_leak rose to 0.929 uA at ff_hot. |

## 5 Left as it is

The hold return adds about 28 nA to the limiter's current at 1.55 V at ff_hot (limiter note, section 4). At ss_cold below about 1.30 V, where the floor and not the ceiling sets hold, the return is on at DC and pulls against the floor, adding about 0.1 uA at 1.20 V and holding hold 77 mV lower there (limiter alone, DC). That arms the fast path further and costs about 0.01% at 1 mA.
