# Limiter design notes

## 1 Design

The limiter shunts the rectified node (VRECT) and both coil ends to VSS through NMOS devices that share one gate node. The gate is driven by a common-gate PMOS whose source is VRECT and whose gate is a held node (hold), into a 1.9 kohm resistor. A rise of VRECT therefore reaches the shunt gate with one pole only, near 80 MHz, and no bias current is needed for the fast path to act. The gain from VRECT to the shunt gate is about 5 near the clamp level.

The DC level is set by a slow loop. A 0.70 divider of VRECT, compensated by MIM capacitors, is compared with VREF by a symmetric OTA in weak inversion, whose output drives the 2 pF hold capacitor. Below the set point the OTA pulls hold up to VRECT, so the fast device has no gate drive and the limiter draws only its bias, divider and amplifier currents. Above the set point it pulls hold down until the shunt takes the surplus current, which holds VRECT near 1.72 V.

A follower of VREF puts a floor under hold (VREF less one low-threshold Vgs, behind 100 kohm). At field-on the hold capacitor is discharged, and the follower charges it within nanoseconds, so the fast path is armed with its onset near 1.5 V before the OTA has moved. VRECT therefore first clamps at this static level and then climbs to the set point over about 2 us as the OTA raises hold. With VREF absent the floor and the OTA both release hold towards VSS, the fast path turns fully on and VRECT is held well under 1 V. The OTA and the floor take their bias from a 12 Mohm resistor on VRECT, so nothing depends on the bias block.

The cell is split into limiter_sense and limiter_shunt, so that the limiter_loop testbench can open the loop at the shunt gate. Its pins are given in the following table.

| Pin | Function |
|---|---|
| VRECT | Rectified node, supply of the cell and drain of the main shunt. |
| VREF | Reference, gates only. |
| LA, LB | Coil ends, drains of the coil-end shunts. |
| VSS | Ground. |

The cell is drawn below. Device sizes and their reasons are in the netlist.

```
 VRECT o--+------+-------+---------------+-----------------+
          |      |       |               |                 |
        4.2M   1.8p     OTA        xfast pfet 160/0.25   rw_shunt 0.2
          |      |    in: VREF,    gate on hold            |
 sense  --+------+--> sense        drain on GATE      xshunt nfet 200/0.15
          |      |    out: hold          |                 |
        9.75M  0.65p     |        xrgate 1.9k to VSS      VSS
          |      |     xhold 2p
         VSS    VSS    to VSS, floor from a VREF follower behind 100k

 GATE also drives xshunt_a (LA to VSS) and xshunt_b (LB to VSS), nfet 400/0.15 each.
```

## 2 Results

Every figure below comes from the schematic. The DC transfer comes from a plain ngspice sweep of the cell alone (VRECT forced, coil ends latched, VREF at 1.2 V behind 10 kohm).

The DC transfer of the cell alone is given in the following table.

| Corner | Current at 1.55 V | VRECT at 1 uA | VRECT at 1 mA | VRECT at 25 mA |
|---|---|---|---|---|
| tt | 0.40 uA | 1.69 V | 1.71 V | 1.71 V |
| ss_cold | 0.35 uA | 1.70 V | 1.73 V | 1.74 V |
| ff_hot | 0.50 uA | 1.68 V | 1.70 V | 1.70 V |

The testbench figures were made with the doubler of the current tree (light segment of 2 um and 16 um). They are given in the following table, at 2.0 V per side for clamp. The limiter_leak and limiter_loop figures come from `signoff sim signoff/gratwin.toml limiter_leak limiter_loop --corner tt,ss_cold,ff_hot`, and the clamp figures from `signoff sim signoff/gratwin.toml clamp --corner tt,ss_cold,ff_hot`, on the clamp testbench that reaches the heavy range at heavy = 1 (Bench failures and their fixes, section 8). All are schematic.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| limiter_leak.current_ua | 0.404 | 0.349 | 0.500 | at most 1 |
| limiter_loop.phase_margin, 1 mA | 131.6 deg | 112.8 deg | 154.2 deg | at least 45 |
| limiter_loop.phase_margin, 25 mA | 54.6 deg | 50.1 deg | 57.4 deg | at least 45 |
| clamp.vrect_max, heavy 0 | 1.743 V | 1.784 V | 1.725 V | at most 1.95 |
| clamp.vrect_max, heavy 1 | 1.767 V | 1.784 V | 1.747 V | at most 1.95 |
| clamp.vrect_mean, heavy 0 | 1.732 V | 1.770 V | 1.711 V | |
| clamp.vrect_mean, heavy 1 | 1.712 V | 1.743 V | 1.698 V | |
| clamp.step_vrect_max, heavy 0 | 1.743 V | 1.782 V | 1.726 V | at most 1.95 |
| clamp.step_vrect_max, heavy 1 | 1.768 V | 1.782 V | 1.748 V | at most 1.95 |
| clamp.step_overshoot, heavy 0 | 11 mV | 17 mV | 14 mV | |
| clamp.step_overshoot, heavy 1 | 57 mV | 40 mV | 51 mV | |
| clamp.vcoil_max, both ranges | 2.677 V | 2.853 V | 2.666 V | at most 1.95 |
| clamp.over_rect_max, both ranges | 0.971 V | 1.100 V | 0.869 V | at most 0.3 |
| clamp.under_vss_max, both ranges | 0.645 V | 0.703 V | 0.558 V | at most 0.3 |

At heavy = 1 the range was reached at 6.75 us (tt), 12.03 us (ss_cold) and 5.13 us (ff_hot). The settled mean is taken in the heavy range, from 14 to 14.5 us, and the peak from field-on includes the change of range while clamping, which raises it by 24 mV at tt and 22 mV at ff_hot. At ss_cold the first clamp at field-on stays the larger. The stress maxima fall in the first microsecond, before reset releases, so they are equal in both ranges. The step overshoot at heavy = 1 is the peak over the heavy range's lower mean. A clamp run (both transients) took 33 to 35 s at heavy = 0 and 125 to 159 s at heavy = 1, on a shared machine.

Three runs of other benches were made with plain ngspice and this cell at tt. The vref_late runs used the doubler before its last change (light segment of 5 um and 40 um), the startup run the current one. In the vref_late deck VRECT peaked at 1.727 V at 2.0 V per side and at 1.431 V at 0.85 V per side, and reset released after VREF came up with VOUT at 1.20 V. The startup deck gave ready_us of 10.9 us at 0.85 V per side. In `signoff sim signoff/gratwin.toml frontend --corner tt --out build/limiter2/frontend` the figure vout_dev is 0.043 V against 0.04 V (section 6).

## 3 Loop margin at the carrier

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

The figures from `signoff sim signoff/gratwin.toml limiter_carrier --corner tt,ss_cold,ff_hot` (schematic) are given in the following table.

| Corner | Range | Field | VRECT | Shunt current | Crossover | Phase margin |
|---|---|---|---|---|---|---|
| tt | light | 1.3 V | 1.729 V | 0.58 mA | 7.3 MHz | 98.4 deg |
| tt | light | 2.0 V | 1.718 V | 3.68 mA | 60.8 MHz | 64.2 deg |
| tt | heavy | 1.3 V | 1.706 V | 1.37 mA | 35.1 MHz | 122.3 deg |
| tt | heavy | 2.0 V | 1.708 V | 8.12 mA | 95.6 MHz | 60.0 deg |
| ss_cold | light | 1.3 V | 1.760 V | 0.56 mA | 9.3 MHz | 88.0 deg |
| ss_cold | light | 2.0 V | 1.747 V | 3.37 mA | 61.5 MHz | 61.0 deg |
| ss_cold | heavy | 1.3 V | 1.734 V | 1.39 mA | 20.9 MHz | 96.9 deg |
| ss_cold | heavy | 2.0 V | 1.739 V | 8.09 mA | 97.7 MHz | 55.6 deg |
| ff_hot | light | 1.3 V | 1.710 V | 0.50 mA | 4.0 MHz | 97.8 deg |
| ff_hot | light | 2.0 V | 1.702 V | 3.68 mA | 57.4 MHz | 69.7 deg |
| ff_hot | heavy | 1.3 V | 1.695 V | 1.57 mA | 22.0 MHz | 81.7 deg |
| ff_hot | heavy | 2.0 V | 1.696 V | 7.95 mA | 93.1 MHz | 62.0 deg |

The shunt current is the doubler's mean output in the window, which includes a few uA for the other blocks. The least margin, 55.6 deg, is in the heavy range at 2.0 V per side and ss_cold, where the loop crosses over near 100 MHz. There the seven-tone set of the bench notes gave 62.6 deg, so the figure is known to within several degrees. At 1.3 V per side the gain near unity is flat over a decade in places (tt, heavy), which makes the crossover frequency uncertain but leaves the phase far from the limit.

## 4 Field step while clamping

The field_step testbench ramps the field to 1.3 V per side over 1 us with no load, where the limiter already clamps, and then steps it to 2.0 V per side with a 1 ns rise, shaped only by the coil network. In the heavy range the step comes at 13.5 us, after reset release, and the range must be held from 13 us. The light range steps at 4 us. The peak of VRECT is taken from the step to 2 us after it. A run that is in the wrong range, or whose doubler delivers less than 0.2 mA in the 0.5 us before the step, prints an error and no figure. The project's row clamp_step_running holds the peak to 1.95 V.

The figures from `signoff sim signoff/gratwin.toml field_step --corner tt,ss_cold,ff_hot` (schematic) are given in the following table.

| Corner | Range | VRECT before the step | Current before the step | Peak after the step | Rise | Mean 1.5 to 2 us after |
|---|---|---|---|---|---|---|
| tt | light | 1.725 V | 0.57 mA | 1.760 V | 35 mV | 1.731 V |
| tt | heavy | 1.707 V | 1.06 mA | 1.781 V | 74 mV | 1.713 V |
| ss_cold | light | 1.769 V | 0.55 mA | 1.790 V | 22 mV | 1.761 V |
| ss_cold | heavy | 1.735 V | 1.18 mA | 1.793 V | 58 mV | 1.743 V |
| ff_hot | light | 1.703 V | 0.51 mA | 1.753 V | 51 mV | 1.712 V |
| ff_hot | heavy | 1.696 V | 1.39 mA | 1.755 V | 59 mV | 1.699 V |

The row is met with at least 157 mV to spare, so the limiter was not changed for it. While the limiter clamps, the amplifier holds hold below VRECT by the fast device's gate drive, so the fast path is armed and answers the step at once. The slow loop only settles the level afterwards.

A step from a field where the limiter is idle was run once, outside the rows, with a work-folder copy of the field_step deck that drops its clamping check (schematic). The field came on at 0.85 V per side in the light range and stepped to 2.0 V per side with a 1 ns rise at 4 us. VRECT was still rising at the step (1.186, 1.050 and 1.227 V at tt, ss_cold and ff_hot), below the set point, where the fast path is off. It peaked at 1.775, 1.818 and 1.793 V, under 1.95 V. The voltage across the coil ends reached 3.07, 3.08 and 3.03 V, more than in the clamp testbench.

## 5 Coil-end stress

The project's rows coil_stress, coil_over_rect and coil_under_vss are still missed, at 2.853, 1.100 and 0.703 V at ss_cold (section 2). Three attempts are recorded, and the best figures at ss_cold came from the last variant of attempt 3, a coil-end overshoot clamp: 2.710, 1.100 and 0.420 V. That clamp was taken out again (section 6). The records are "Coil-end stress, attempt 1: stronger bridge conduction and coil-end clamps", "Coil-end stress, attempt 2: coil-end overshoot clamp on its own gate" and "Coil-end stress, attempt 3: coil-end clamps referenced to the held node and to VRECT".

Waveforms of the clamp testbench at ss_cold place the stress in three intervals. They are given in the following table (light range, 2.0 V per side, schematic, a work-folder copy of the clamp deck's ramp run that writes its waveforms).

| Time from field-on | VRECT | Largest figure in the interval | Shunt gate |
|---|---|---|---|
| 0.6 to 0.7 us | 0.75 V | 1.100 V above VRECT, 0.703 V below VSS | 0.05 V |
| 0.8 to 0.9 us | 1.46 V | 2.853 V across the coil ends | 0.2 to 0.7 V |
| 1.5 to 3 us | 1.69 to 1.76 V | 0.85 V above VRECT, 2.76 V across the coil ends | 0.87 V |

The first two come before the fast path is armed, and the third is the clamped state of the light range. A coil-end clamp that senses the coil end against VRECT can only hold the high coil end one sense threshold above VRECT, and the voltage across the coil ends is then the clamped VRECT plus that threshold plus the low end's excursion. With VRECT near 1.72 to 1.78 V, 1.95 V across the coil ends leaves under 0.25 V for both, which no clamp tried could give. Holding the coil ends within 0.3 V of the rails during the first microsecond needs strong conduction from the coil ends into VRECT and VSS before VRECT exists, which is a change of the bridge rather than of the limiter ("Coil-end stress, attempt 1", section 4).

## 6 Failures met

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

## 7 Not done

The whole sign-off run `signoff run signoff/gratwin.toml -j 2` (schematic) was made again on the committed cell with the three new testbenches, and ended SIGNOFF OPEN. Every failed item there is on the pending list (rect_voltage, model_agreement, brownout and the three coil-end rows), and its figures for the new rows equal those of sections 2 to 4. The run took 38 minutes at two simulations at a time on a shared machine. The new testbenches have no mismatch run, and the crossing corners (sf, fs, and ss and ff at the other temperature) have not been run on them. The step from an idle limiter was run only in the light range and from an unsettled start (section 4), and no row covers it. No mismatch run has been made of the set point.
