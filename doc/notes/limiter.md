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

## 2 Results

Every figure below comes from the schematic. The testbench figures were made by `signoff sim signoff/gratwin.toml BENCH --corner CORNER` with `--out` under build/limiter2, and `--at amp=2.0` for clamp. The DC transfer comes from a plain ngspice sweep of the cell alone (VRECT forced, coil ends latched, VREF at 1.2 V behind 10 kohm).

The DC transfer of the cell alone is given in the following table.

| Corner | Current at 1.55 V | VRECT at 1 uA | VRECT at 1 mA | VRECT at 25 mA |
|---|---|---|---|---|
| tt | 0.40 uA | 1.69 V | 1.71 V | 1.71 V |
| ss_cold | 0.35 uA | 1.70 V | 1.73 V | 1.74 V |
| ff_hot | 0.50 uA | 1.68 V | 1.70 V | 1.70 V |

The testbench figures were made with the doubler of the current tree (light segment of 2 um and 16 um). The clamp figures are equal in both ranges, because reset is still asserted during the 4 us run and the range stays light. The testbench figures are given in the following table.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| limiter_leak.current_ua | 0.404 | 0.349 | 0.500 | at most 1 |
| limiter_loop.phase_margin, 1 mA | 131.6 deg | 112.8 deg | 154.2 deg | at least 45 |
| limiter_loop.phase_margin, 25 mA | 54.6 deg | 50.1 deg | 57.4 deg | at least 45 |
| clamp.vrect_max | 1.743 V | 1.781 V | 1.725 V | at most 1.95 |
| clamp.vrect_mean | 1.732 V | 1.770 V | 1.711 V | |
| clamp.step_vrect_max | 1.743 V | 1.780 V | 1.726 V | at most 1.95 |
| clamp.step_overshoot | 11 mV | 15 mV | 14 mV | |
| clamp.vcoil_max | 2.68 V | 2.85 V | 2.67 V | at most 1.95 |
| clamp.over_rect_max | 0.971 V | 1.099 V | 0.869 V | at most 0.3 |
| clamp.under_vss_max | 0.645 V | 0.717 V | 0.557 V | at most 0.3 |

A clamp run takes about 22 s, a limiter_loop run about 4 s and a limiter_leak run about 1 s. The loop crosses over near 70 MHz at 25 mA. The step overshoot is the VRECT peak over its settled mean after a 1 ns field step, so it checks the real loop through the tuned source, the bridge and the storage capacitor.

Three runs of other benches were made with plain ngspice and this cell at tt. The vref_late runs used the doubler before its last change (light segment of 5 um and 40 um), the startup run the current one. In the vref_late deck VRECT peaked at 1.727 V at 2.0 V per side and at 1.431 V at 0.85 V per side, and reset released after VREF came up with VOUT at 1.20 V. The startup deck gave ready_us of 10.9 us at 0.85 V per side. In `signoff sim signoff/gratwin.toml frontend --corner tt --out build/limiter2/frontend` the figure vout_dev is 0.043 V against 0.04 V (section 3).

## 3 Failures met

**Loop unstable at 25 mA (first design).** The first limiter compared the divided VRECT with VREF in weak inversion and drove the shunt through two mirrors. Each stage put a pole below 20 MHz, the loop crossed over near 6 MHz with 235 degrees of phase shift, and VRECT relaxed at the carrier rate with 0.4 to 0.9 V of ripple and peaks of 2.2 V. An ideal shunt of 0.5 A/V above 1.7 V in the same clamp deck held VRECT at 1.737 V, so the fix was a fast proportional path with the accurate loop kept for the DC level. That is the present design.

**Hold capacitor discharged at field-on.** With hold returned to VSS and no floor, the fast path was fully on at field-on and held VRECT near 1 V until the OTA charged hold at about 0.2 V/us. The shunt gate could not rise above VRECT, so the coil voltage reached 2.1 V while VRECT was only 1 V. The VREF follower now charges hold at once to its floor.

**Divider tap lagging.** With capacitors in the resistor ratio the tap sat 4% low for several microseconds after a step, because the distributed capacitance of the 14 Mohm divider loads it. The OTA then read VRECT as low and pushed the clamp up by more than 100 mV during field-on. The capacitor ratio is now 2.8, found by a step test of the divider alone, and the tap is flat within 5 mV.

**Fast device leakage.** A 120 um pfet_01v8_lvt as the fast device drew 57 uA at ff and 85 C with 60 mV of gate drive, which the OTA output leaves when it pulls hold to VRECT. The device is now a standard-threshold PMOS of 0.25 um length, and the limiter draws 0.50 uA there.

**Ripple pumped onto hold.** The follower sources current only, so it rectified the carrier ripple that the 160 um fast device couples onto hold, and hold crept up during clamping. A 100 kohm resistor between the follower and hold now filters the ripple.

**Phase margin at ss and -40 C.** With a 2.7 kohm gate resistor the margin at 25 mA was 44.3 deg at ss_cold. At 1.9 kohm it is 50.1 deg, and the 25 mA clamp level moved by less than 10 mV.

**Coil-end stress not met.** The coil ends rise 0.9 to 1.1 V above VRECT during the first microsecond of the field ramp, before VRECT reaches the clamp level, while the light segment of the bridge charges the storage capacitor. In the clamped state each half cycle starts with the high coil end 0.8 V above VRECT for a few nanoseconds while the bridge commutates. The coil-end shunts, driven by the same gate, sit near 0.75 V of gate drive there and carry about 13 mA each, so they do not bound the swing. Removing them raised under_vss_max from 0.62 V to 0.98 V at tt, so they stay. A separate gate node for the coil-end shunts, behind about six times the resistance, made no difference (vcoil_max 2.58 V). The swing is set by the bridge's light segment and its commutation, so these rows need either a stronger light segment or a clamp driven by the coil-end voltage itself.

**Ripple in the whole front end.** With the earlier doubler, at 1.3 V per side with the heavy range and 1 mA, VRECT ripples between 1.60 and 1.74 V at twice the carrier and VOUT ripples between 1.158 and 1.221 V. With the shunt devices removed from the same deck VRECT ripples between 1.66 and 1.83 V and VOUT between 1.154 and 1.232 V, so the ripple comes from the bridge returning charge in the heavy range and reaches VOUT through the LDO. The limiter reduces it slightly.

## 4 Not done

The step of the field amplitude from a running state (for example 1.3 V to 2.0 V per side) has not been run. Below the set point hold sits at VRECT, so the fast path is not armed, and the clamp then waits for the OTA to pull hold down. No row covers this case yet. The regulation and brownout benches have not been run with this cell, startup only at tt, and no mismatch run has been made of the set point.
