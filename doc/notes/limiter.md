# Limiter design notes

## 1 Design

The limiter shunts the rectified node (VRECT) and the coil through NMOS devices that share one gate node (GATE). A coil shunt of 800 um runs from coil end LA to coil end LB, and a VRECT shunt of 80 um runs from VRECT to VSS. Both are nfet_01v8_lvt at 0.18 um, so their currents keep one ratio along the clamp (about 9 at every corner). The coil shunt takes the coil current before it reaches the bridge, so neither VSS nor the light range's 700 ohm PMOS segment carries it.

GATE is driven by a common-gate PMOS (the fast device, 160 um at 0.25 um) whose source is VRECT and whose gate is a held node (hold), into 5.7 kohm. A rise of VRECT therefore reaches GATE with one pole only, and the fast path needs no bias current to act.

The DC level is set by a slow loop. A 0.70 divider of VRECT, compensated by MIM capacitors, is compared with VREF by a symmetric OTA in weak inversion, whose output drives the 2 pF hold capacitor. Every pull-up of hold passes a diode of the fast device's type and length (the ceiling diode, 120 um), so below the set point hold rests one fast-device Vsg under VRECT, and the fast path idles at its onset with about thirteen times the diode's current. Above the set point the OTA pulls hold down until the shunts take the surplus, which holds VRECT near 1.71 V.

A follower of VREF puts a floor under hold (VREF less one low-threshold Vgs, behind 100 kohm). At field-on it charges the hold capacitor within about 0.2 us, so the fast path is armed with its onset near 1.5 V before the OTA has moved. With VREF absent the floor and the OTA both release hold towards VSS, the fast path turns fully on and VRECT is held well under 1 V. The OTA and the floor take their bias from a 12 Mohm resistor on VRECT, so nothing depends on the bias block.

A let-go lifts hold back to its ceiling once VRECT has stayed about 0.1 V below the set point. A current comparator of the OTA's two sides (the reference side against twelve times the sense side) charges a filter node over at least 300 ns, which the carrier troughs never last, and longer just past the threshold, and a pull-up of a few tenths of a uA then lifts hold, so that a rise of VRECT still outruns it. The let-go is armed by a memory node each time VRECT comes near the set point, and once VRECT has left the set point the memory lasts about 1.5 us at tt, about as long as the let-go takes to act, so an armed let-go does not lift hold through a later rise. At field-on the let-go is off, and hold keeps the floor that arms the fast path. A memory node rather than a latch keeps every DC solution unique, since a latch's operating point landed at its metastable point in one of two runs (section 7).

A hold return brings hold back down after a fall of VRECT, which the amplifier, the ceiling and the let-go, all pulling hold up below the set point, cannot. A 20 um replica of the ceiling diode, gated by hold, is mirrored four times against about a tenth of a tail current from the amplifier's reference side. At rest the replica side outweighs the reference by 1.8 to 3 (tt and ff_hot, 1.30 to 1.44 V, limiter alone), so the return turns on once hold stands about 20 mV above its resting level, about 1 us after a fall, and pulls hold down with two bias currents, about 60 mV/us on the 2 pF hold. While clamping hold lies far under its resting level and the return is off, and near the set point the reference side's current fades, so the return leaves hold to the amplifier. The replica is small, so that a rise of VRECT couples little onto hold through its gate.

The cell is split into limiter_sense and limiter_shunt, so that the limiter_loop testbench can open the loop at the shunt gate, and the sense half takes its supply through a 0 V source of its own for the carrier testbench. Its pins are given in the following table.

| Pin | Function |
|---|---|
| VRECT | Rectified node, supply of the cell and drain of the VRECT shunt. |
| VREF | Reference, gates only. |
| LA, LB | Coil ends, the coil shunt's drain and source. |
| VSS | Ground. |

The cell is drawn below. Device sizes and their reasons are in the netlist.

```
 VRECT o--+------+------+------------------+------------------+
          |      |      |                  |                  |
        4.2M   1.8p    OTA  --> up --|>|-- hold   xfast pfet 160/0.25   rw 0.2
          |      |   in: VREF,   ceiling   |     gate on hold        |
 sense  --+------+-> sense      diode    2 pF    drain on GATE   xshunt nfet_lvt 80/0.18
          |      |   let-go lifts up       |          |               |
        9.75M  0.65p  floor: VREF follower, 100k    5.7k to VSS       VSS
          |      |
         VSS    VSS
                                        LA o--- xshunt_coil nfet_lvt 800/0.18 ---o LB
                                                      gate on GATE
```

## 2 Armed at every level

The field_change testbench starts settled at 0.85 V per side with the range's load, raises the field to 2.0 V per side with 1 us edges, holds it for 4 us after the rise and lowers it again (benches note, section 15). Before the ceiling the amplifier had pulled hold up to about 20 mV under VRECT, which disarmed the fast path, and the rise peaked VRECT at 2.26 V (tt), 2.41 V (ss_cold) and 2.11 V (ff_hot) in the heavy range and 2.40 V in the light range at tt. With the ceiling the fast path idles at its onset at the running level, and the clamp acts within the fast path's open-loop span of 0.4 to 0.45 V of that level.

The figures of the whole run of `.ci/run` on a fresh clone of commit fcbbe0d (schematic limiter, extracted doubler core) are given in the following table. The peak is taken over the rise, hold and fall, and the clamped level and the coil-end figures over the last 10 carrier periods before the fall.

| Corner | Range | VRECT before the rise | Peak | Clamped level | Across the coil ends | Above VRECT | Below VSS |
|---|---|---|---|---|---|---|---|
| tt | light | 1.367 V | 1.871 V | 1.709 V | 2.025 V | 0.095 V | 0.221 V |
| tt | heavy | 1.232 V | 1.838 V | 1.710 V | 2.055 V | 0.226 V | 0.209 V |
| ss_cold | light | 1.406 V | 1.855 V | 1.713 V | 2.004 V | 0.091 V | 0.200 V |
| ss_cold | heavy | 1.239 V | 1.800 V | 1.717 V | 2.026 V | 0.172 V | 0.217 V |
| ff_hot | light | 1.331 V | 1.871 V | 1.709 V | 2.047 V | 0.104 V | 0.236 V |
| ff_hot | heavy | 1.215 V | 1.838 V | 1.710 V | 2.007 V | 0.206 V | 0.159 V |

Against the run on 9cb13be, before the hold return, the peaks are 3 to 6 mV higher, as the return's replica couples part of VRECT's rise onto hold (with a 60 um replica and the return's switch taken out, the heavy range's peak at tt was 1.846 V against 1.833 V, work copy). At ss_cold in the heavy range the peak instead falls from 1.837 to 1.800 V: there the loaded start's 1.24 V lies under the 1.30 V below which the return is on at DC (section 8), which holds hold lower; that run's waveform was not examined.

With no load, a rise that comes 6 us after a clamp and 3 us after a change to the heavy range (field_change_noload, benches note section 17) starts with VRECT at 1.30 to 1.32 V and peaks at 1.863 V (tt), 1.849 V (ss_cold) and 1.896 V (ff_hot) in the same run, and at 1.930 V (ss and 85 C) and 1.825 V (ff and -40 C) in crossing runs of the same commit. A step to 2.0 V per side in 1 ns, 6 us after a change to the heavy range (range_step_noload, benches note section 18), peaks at 1.867 V (tt), 1.832 V (ss_cold) and 1.899 V (ff_hot) in the same run, and at 1.896 V (ss and 85 C) and 1.847 V (ff and -40 C) in crossing runs. The fall of VRECT at the range change leaves hold above its resting level, and the hold return brings it back within about 3 us at tt; before it, the step peaked at 1.935 to 1.963 V. The field_change_noload sequence with its three changes made in 1 ns (work copy of that testbench on a work copy with the limiter of fcbbe0d) peaks at 1.862 V (tt), 1.942 V (ss and 85 C) and 1.826 V (ff and -40 C): its rise comes 3 us after the range change, so at ss and 85 C the return has not yet finished. The cases, their causes and the changes that were tried are in the note "No-load field rise after a range change".

Because the span counts from the running level, a rise from just below the set point lands higher. From 1.15 V per side in the heavy range (VRECT 1.62 to 1.65 V) the same rise peaks at 2.008, 1.977 and 2.002 V at tt, ss_cold and ff_hot, and from 1.0 V per side in the light range at 1.935 V at tt (work copy of field_change started at 1.62 V, commit f70643d). A pull-down of hold of at least 0.3 V/us above the set point would answer this case, but the amplifier's tens of nA only react about 200 ns after the crossing, and a faster detector needs more bias than the leakage budget of section 4 leaves. The case is listed in signoff/pending.

The shunts let go as VRECT falls. With hold near 0.80 V while clamping, the shunt gate is under 40 mV once VRECT has fallen to about 1.57 V in the light range and 1.37 V in the heavy range (tt, the run of the table above, with the limiter's nodes saved in a rerun of its own deck), so in both ranges the shunts let go on VRECT's fall before the let-go has acted. Far below the set point the amplifier already holds the ceiling diode's anode at VRECT, so the let-go adds nothing there, and hold comes back up only as fast as the ceiling diode's current, which falls exponentially as hold nears its resting level. In the heavy range at tt hold stands 32 mV under its level before the rise at the end of the run, about 1 us after VRECT has settled at 1.23 V (work copy of the limiter as it is now, field_change rerun with its nodes saved), so the fast path is armed more than before the rise. The threshold is a ratio of weak-inversion currents, about 0.13 V under the set point at tt by that ratio, and it moves with temperature. At ff_hot limiter_leak's 1.55 V, 0.16 V under that corner's set point, sits at it (section 4). The amplifier's own offset moves the set point and the threshold together. The let-go's filter node charges with the margin past the threshold, so just past it the let-go takes over a microsecond.

## 3 Coil ends while clamping

While the limiter clamps, the voltage across the coil ends is the clamped VRECT plus both coil ends' excursions. With the VRECT shunt at 200 um and shunts of 400 um from each coil end to VSS, the light range's high coil end sat 0.72 V above VRECT, because the VRECT shunt's current had to pass the 700 ohm light segment. The coil shunt from coil end to coil end now takes the coil current, and the VRECT shunt carries about 0.1 mA at the clamp's gate level. Both excursions are within 0.24 V at every corner in both ranges (section 2). The voltage across the coil ends is 2.00 to 2.06 V against 1.95 V, and three attempts are recorded ("Clamped coil ends, attempt 1" to "attempt 3"). In the heavy range the latch holds for about 5 ns after each current reversal and returns about 20 mA from VRECT, which dips 80 mV, and the fast path then turns the shunts off just as the coil current needs them. A lower set point helps directly but costs limiter_leakage its margin (attempt 3).

## 4 Leakage budget

The limiter's current with VRECT forced at 1.55 V and the coil ends latched (limiter_leak) is split below, at ff_hot, where it is largest. The parts come from the same operating point on commit 8f17125 (schematic): the fast path's current is the gate voltage over its 5.7 kohm, the shunts' currents are read at their meters and straps, and the let-go's share is the difference against a work copy whose let-go is never armed. The hold return's share is the difference of limiter_leak at ff_hot between commits fcbbe0d (0.918 uA) and 24b015b (0.890 uA), and the total is that of fcbbe0d.

| Part | ff_hot | Notes |
|---|---|---|
| Divider, bias, amplifier and floor | 0.54 uA | 24 Mohm bias string, 14 Mohm divider, one tail current |
| Fast path idling at the hold ceiling | 0.14 uA | about thirteen times the ceiling diode's current |
| Let-go, armed and at its threshold | 0.14 uA | at 1.55 V the let-go sits at its threshold at ff_hot; 0 when not armed |
| Hold return | 0.03 uA | reference and replica; limiter_leak on fcbbe0d against 24b015b |
| Coil shunt, 1.55 V across it | 0.06 uA | nfet_01v8_lvt, 800 um |
| VRECT shunt | 0.01 uA | nfet_01v8_lvt, 80 um |
| Total | 0.92 uA | limit 1 uA |

At tt and ss_cold the total is 0.54 and 0.42 uA, and the let-go is not at its threshold there. Under 30 mismatch samples at every corner (row limiter_leakage_mismatch) the largest is 0.936 uA at ff_hot (the whole run on fcbbe0d, whose nominal runs gave 0.541, 0.422 and 0.918 uA). The devices of the hold return come last in the cell, so the mismatch samples of the devices before them are drawn as on 24b015b, whose largest sample, the same sample 8, was 0.906 uA. The margin left is about 0.06 uA, so a further bias in this cell needs a part of this budget given back first.

## 5 Loop margin

The limiter_loop testbench (Tian's method, loop opened at the shunt gate, VRECT through 20 ohm, coil ends at VSS) gave the margins below in the same run. The 5.7 kohm load and the smaller VRECT shunt move the 25 mA crossover from near 100 MHz to 32 to 36 MHz.

| Shunt current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 mA | 111.1 deg | 91.8 deg | 137.2 deg |
| 25 mA | 59.6 deg | 53.3 deg | 65.4 deg |

## 6 Loop margin at the carrier

The limiter_loop testbench opens the loop at the shunt gate with VRECT fed through 20 ohm, so it does not see the tuned source, the bridge or the carrier. The limiter_carrier testbench measures the loop where it works, in the whole front end behind the field network, by tone injection. Its figure is held by the project's row limiter_carrier_margin (at least 45 deg, every corner, both ranges).

The testbench places the top cell's blocks itself, equal to the top cell except that the limiter is split into its two halves and the supply pin of limiter_sense (divider, amplifier and fast device) is fed from VRECT through a series voltage source. Towards VRECT the source sees the 1 nF storage capacitor, 59 ohm at 2.7 MHz and 1 ohm at 160 MHz. Towards the sense half it sees the fast device's source, estimated at a few hundred ohm, in parallel with the divider's capacitors. With that ratio the loop gain at a tone is -V(VRECT)/V(SENSE), as in Middlebrook's voltage injection. Near 100 MHz, where the loop crosses over at 2.0 V per side, the ratio is about 1%. At the lowest tones it may be as poor as 0.2, so the crossovers near 4 to 9 MHz (1.3 V per side, light range) are the least exact, though their margins are far above the limit. The main shunt and the coil-end shunts stay on VRECT and the coil ends, so everything that the shunt current does through the bridge and the source is inside the loop.

Nine tones of 2 mV run at once, each an integer multiple of carrier/30 (452 kHz), so each completes whole cycles in a window of 30 carrier periods (2.212 us). Their frequencies are given in the following table.

| Bin | 6 | 18 | 39 | 68 | 109 | 163 | 226 | 290 | 353 |
|---|---|---|---|---|---|---|---|---|---|
| Frequency (MHz) | 2.71 | 8.14 | 17.63 | 30.74 | 49.27 | 73.68 | 102.15 | 131.08 | 159.56 |

The bridge mixes each tone with the carrier's harmonics, so a tone at bin k also appears at bins 30n ± k. No two tones share a residue modulo 30, and no residue is another's mirror, so no tone falls on another's sideband. Every tone is also at least 6 bins from a carrier harmonic, because the ripple harmonics still drift a little in the window and leak into nearby bins (Bench failures and their fixes, section 9).

For each window the testbench integrates V(SENSE) and V(VRECT) against the cosine and sine of each tone under a Hann window, with ngspice's own `meas ... integ`. The ratio of the two phasors gives the loop gain at that tone. The phase is unwrapped downwards from the highest tone, taken as a lag between 0 and 360 deg. The crossover is the last fall of the magnitude through 1, interpolated linearly in log frequency between the two tones around it, and the phase margin is 180 deg plus the phase there. The testbench prints an error and no figure when the range is wrong, when the limiter is not clamping (less than 0.2 mA out of the doubler), when no fall through 1 lies among the tones, or when the phase at the crossover is a lead.

Field-on ramps to 1.3 V per side over 1 us, where the limiter just clamps with no load (0.5 to 1.6 mA of shunt current), and the first window follows. The field then ramps to 2.0 V per side over 1 us, and the second window starts 2.2 us after that ramp. The light range starts its first window at 4 us. The heavy range waits for reset release, which comes at up to 12.2 us at ss_cold, and starts its first window at 13.5 us with the range held from 13 us. A run lasts 11.7 us (light) or 21.2 us (heavy), 80 to 240 s on a shared machine.

The method was checked on a linear loop in a work-folder ngspice deck, not committed: a 1 nF node behind 30 ohm with 20 mA of ripple at twice the carrier and 5 mA at the carrier, closed by a transconductance behind two poles. The tone method gave a crossover of 34.05 MHz and a margin of 57.48 deg, against 34.36 MHz and 57.48 deg from an AC analysis of the same loop. In the front end at tt in the light range, 1 mV tones gave 98.3 and 66.7 deg against 99.4 and 65.5 deg with 2 mV, and at ss_cold in the heavy range 60.7 against 62.6 deg at 2.0 V per side (with the seven-tone set of Bench failures and their fixes, section 9). The tones below the crossover are less certain, because where the loop gain is large the sense node keeps little of the tone. They only have to stay above 1.

The light range's loop crosses over near 1.4 to 2.4 MHz at 1.3 V per side, because there the coil shunt takes the coil current ahead of the bridge and only the small VRECT shunt acts on VRECT. The testbench therefore has two tones below its first one, at 2 and 3 bins of carrier/30, and starts its light-range onset window at 6 us, once the clamp has settled. The figures of the same run (schematic limiter, extracted core) are given in the following table.

| Corner | Range | Field | VRECT | Clamp current | Crossover | Phase margin |
|---|---|---|---|---|---|---|
| tt | light | 1.3 V | 1.727 V | 3.75 mA | 2.14 MHz | 78.8 deg |
| tt | light | 2.0 V | 1.714 V | 23.3 mA | 4.75 MHz | 85.7 deg |
| tt | heavy | 1.3 V | 1.708 V | 3.84 mA | 17.5 MHz | 75.4 deg |
| tt | heavy | 2.0 V | 1.706 V | 26.1 mA | 48.7 MHz | 53.1 deg |
| ss_cold | light | 1.3 V | 1.739 V | 3.92 mA | 2.94 MHz | 82.9 deg |
| ss_cold | light | 2.0 V | 1.723 V | 23.5 mA | 6.56 MHz | 84.3 deg |
| ss_cold | heavy | 1.3 V | 1.717 V | 4.47 mA | 21.3 MHz | 80.1 deg |
| ss_cold | heavy | 2.0 V | 1.714 V | 26.5 mA | 55.0 MHz | 48.5 deg |
| ff_hot | light | 1.3 V | 1.719 V | 3.59 mA | 1.69 MHz | 75.1 deg |
| ff_hot | light | 2.0 V | 1.711 V | 23.0 mA | 3.89 MHz | 86.6 deg |
| ff_hot | heavy | 1.3 V | 1.708 V | 4.55 mA | 18.9 MHz | 73.9 deg |
| ff_hot | heavy | 2.0 V | 1.707 V | 26.3 mA | 43.2 MHz | 55.8 deg |

The least margin, 48.5 deg in the heavy range at 2.0 V per side and ss_cold, is 6 deg under the earlier cell's 54.6 deg there, because the fast path's 5.7 kohm load and the coil shunt's gate lower the gate pole. It meets the row with 3.5 deg to spare.

The clamp current is the doubler's output plus the coil shunt's current, which never reaches the doubler's output. The two low tones sit 2 and 3 bins from the carrier's DC, closer than the 6 bins kept from every other harmonic, so a drift of VRECT in the window leaks into them. Before the onset window was moved to 6 us, VRECT was still rising in it at ff_hot, and the two low tones showed a phase lead of 33 deg at the crossover, which the testbench rejects.

## 7 Failures met

**Ceiling diode too small.** The first ceiling diode was 30 um, carrying the floor sink's 44 nA. At 1.55 V the fast device, with five times its width and its drain at 1.55 V against the diode's 0.5 V, conducted ten times more than the ratio, and limiter_leak gave 2.2 to 3.2 uA. The diode is now 120 um and the floor sink an eighth of a bias current.

**Let-go that lifts hold without limit.** A let-go switch that lifted hold with tens of uA made hold follow VRECT's rise at the ceiling, so the fast path never left its onset. VRECT peaked at 2.31 V in the field rise and at 2.57 V at field-on. The let-go's pull-up is now a 20 um long PMOS of a few tenths of a uA.

**Latch for the let-go's arming.** A cross-coupled latch armed the let-go. Its operating point in the limiter_leak testbench landed at the metastable point in a run outside the sign-off command (7.40 uA) and in its proper state in the sign-off run (0.80 uA), and at field-on it was set through the coupling of its input within 0.1 us. A memory node charged near the set point and discharged over about 20 us replaced it.

**Let-go threshold too far below the set point.** With the reference side against twenty times the sense side, the let-go acted 0.165 V below the set point at tt and about 0.2 V at ff_hot, later than the shunts let go on their own. The ratio is now twelve.

**Hold capacitor of 4 pF.** A 4 pF hold cut the coupling of VRECT's rise into hold and took about 35 mV off the light range's peak, but the amplifier then took more than 4 us to bring the clamp to its set point at field-on, and the carrier testbench's onset window found VRECT 65 mV low and still rising. With the coil shunt the peak has 80 mV of margin, so hold is back at 2 pF.

**Coil shunt out of the doubler's output.** The carrier and field-step testbenches took 0.2 mA out of the doubler as their sign that the limiter clamps. The coil shunt takes the coil current ahead of the bridge, so at 1.3 V per side the doubler delivered only 0.14 to 0.19 mA while the shunts carried about 4 mA. Both testbenches now add the coil shunt's current, read across its 0.2 ohm drain strap.

**Coil and VRECT shunts of different types.** With a standard VRECT shunt beside the low-threshold coil shunt, their ratio rose from 9 in the clamp to 17 to 21 below it, and the model's fit refused it (model note). Both are now nfet_01v8_lvt at 0.18 um.

**Coil-end shunts to VSS beside the coil shunt.** Shunts of 400 um from each coil end to VSS held the low end near VSS and made the coil shunt a hard current sink, so the bridge took the crest of the coil current and the high end rose 0.42 to 0.48 V above VRECT (2.26 to 2.31 V across). They were dropped.

**Hold left above its level after a fall.** With only the floor sink's 11 nA pulling hold down below the set point, a field step in 1 ns 6 us after a change to the heavy range at no load found hold 80 mV above its resting level and peaked VRECT at 1.9350 to 1.9629 V. The hold return of section 1 mends it; the case and the forms of the return that were tried are in the note "No-load field rise after a range change".

**Let-go armed through a later rise.** With a memory of about 20 us, the let-go armed by a clamp lifted hold through a rise 6 us later, and with no load a rise after a change to the heavy range peaked VRECT at 1.9393 to 1.9683 V. The memory now lasts about 1.5 us; the case, its cause and the changes that were tried are in the note "No-load field rise after a range change".

The failures of the earlier cell follow.

**Loop unstable at 25 mA (first design).** The first limiter compared the divided VRECT with VREF in weak inversion and drove the shunt through two mirrors. Each stage put a pole below 20 MHz, the loop crossed over near 6 MHz with 235 degrees of phase shift, and VRECT relaxed at the carrier rate with 0.4 to 0.9 V of ripple and peaks of 2.2 V. An ideal shunt of 0.5 A/V above 1.7 V in the same clamp deck held VRECT at 1.737 V, so the fix was a fast proportional path with the accurate loop kept for the DC level. That is the present design.

**Hold capacitor discharged at field-on.** With hold returned to VSS and no floor, the fast path was fully on at field-on and held VRECT near 1 V until the OTA charged hold at about 0.2 V/us. The shunt gate could not rise above VRECT, so the coil voltage reached 2.1 V while VRECT was only 1 V. The VREF follower now charges hold at once to its floor.

**Divider tap lagging.** With capacitors in the resistor ratio the tap sat 4% low for several microseconds after a step, because the distributed capacitance of the 14 Mohm divider loads it. The OTA then read VRECT as low and pushed the clamp up by more than 100 mV during field-on. The capacitor ratio is now 2.8, found by a step test of the divider alone, and the tap is flat within 5 mV.

**Fast device leakage.** A 120 um pfet_01v8_lvt as the fast device drew 57 uA at ff and 85 C with 60 mV of gate drive, which the OTA output leaves when it pulls hold to VRECT. The device is now a standard-threshold PMOS of 0.25 um length, and the limiter draws 0.50 uA there.

**Ripple pumped onto hold.** The follower sources current only, so it rectified the carrier ripple that the 160 um fast device couples onto hold, and hold crept up during clamping. A 100 kohm resistor between the follower and hold now filters the ripple.

**Phase margin at ss and -40 C.** With a 2.7 kohm gate resistor the margin at 25 mA was 44.3 deg at ss_cold. At 1.9 kohm it is 50.1 deg, and the 25 mA clamp level moved by less than 10 mV.

**Coil-end stress not met.** The coil ends rise 0.9 to 1.1 V above VRECT during the first microsecond of the field ramp, before VRECT reaches the clamp level, while the light segment of the bridge charges the storage capacitor. In the clamped state each half cycle starts with the high coil end 0.8 V above VRECT for a few nanoseconds while the bridge commutates. The coil-end shunts, driven by the same gate, sit near 0.75 V of gate drive there and carry about 13 mA each, so they do not bound the swing. Removing them raised under_vss_max from 0.62 V to 0.98 V at tt, so they stay. A separate gate node for the coil-end shunts, behind about six times the resistance, made no difference (vcoil_max 2.58 V). The swing is set by the bridge's light segment and its commutation, so these rows need either a stronger light segment or a clamp driven by the coil-end voltage itself.

**Low-threshold sense devices in the coil-end clamp.** The first coil-end overshoot clamp sensed each coil end with a pfet_01v8_lvt gated by VRECT. In `signoff sim` of limiter_leak on a work-folder copy of signoff/gratwin.toml that names the variant cell (schematic), it drew 2.20 uA at ff_hot against 0.50 uA, and the light testbench there gave 55.29% against 57.83%. With standard-threshold sense devices the same runs gave 0.65 uA and 57.61%.

**Coil-end clamp armed from the hold floor.** A variant that gated the sense devices from hold instead of VRECT armed the clamp once a coil end passed about 1.2 V, because the VREF follower holds hold near 0.7 V at field-on. The clamp testbench at 2.0 V per side (`signoff sim` on a work-folder configuration as above, schematic) then left VRECT at 1.32 to 1.34 V for the whole 4 us run, well under the clamp level. Only the slow amplifier can lift hold, so that variant was dropped.

**Coil-end clamp delays reset release.** The coil-end overshoot clamp with standard-threshold sense devices was placed in the limiter, and the whole sign-off run `signoff run signoff/gratwin.toml -j 2` (schematic) was made on it. It lowered the coil-end figures as its own runs had, and it kept the clamp, leakage, efficiency, carrier-margin and field-step rows. But it also acts during the start at 0.85 V per side, and at ss_cold it moved the start from 14.90 to 16.48 us. The regulation testbench then found reset still low at 16 us, and the field-dip testbench found no release by 15.5 us, so regulation, step_low, step_high, reset_held and dip_recovery gave no figure at ss_cold. The clamp was taken out again, and the cell is as before it.

**Ripple in the whole front end.** With the earlier doubler, at 1.3 V per side with the heavy range and 1 mA, VRECT ripples between 1.60 and 1.74 V at twice the carrier and VOUT ripples between 1.158 and 1.221 V. With the shunt devices removed from the same deck VRECT ripples between 1.66 and 1.83 V and VOUT between 1.154 and 1.232 V, so the ripple comes from the bridge returning charge in the heavy range and reaches VOUT through the LDO. The limiter reduces it slightly.

## 8 Not done

The pull-down of hold above the set point (section 2) is not built, and the rise from just below the set point is listed. At ss_cold below about 1.30 V, where the floor sets hold, the hold return is on at DC and pulls against the floor, adding about 0.1 uA at 1.20 V (note "No-load field rise after a range change", section 5). The coil ends still see 2.00 to 2.06 V while clamping (section 3). The field-on stress rows (coil_stress, coil_over_rect, coil_under_vss) are set in the first microsecond, before the limiter has a gate, and the coil shunt, which conducts no current below VSS as the shunts to VSS did, raised the excursion below VSS at field-on from 0.70 to 0.83 V at ss_cold. Of the limiter's testbenches only field_change_noload and range_step_noload have been run at crossed corners (ss and 85 C, ff and -40 C, section 2).
