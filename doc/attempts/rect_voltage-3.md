# rect_voltage, attempt 3: longer heavy-segment channels

## 1 Change

The threshold voltages of both heavy devices were raised by lengthening their channels from 0.15 um to 0.35 um, with the widths scaled by the same factor so that W/L and the on-resistance stay about the same (229 um NMOS, 1568 um PMOS). The aim was a dead band between the two pairs at every corner, so that the bridge stops latching and VRECT is no longer held to the latched bound of attempt 1.

## 2 Run

The bare doubler was simulated from the schematic behind the testbenches' field and coil network at 0.85 V per side with a 1 mA DC sink on VRECT, heavy range, light segment 0.4 and heavy segment 0.7 of the first cut, started settled. The variant netlist is circuits/doubler.spice with L 0.35 um on the four heavy devices, and the command is `python3 scripts/bridge_sweep.py heavy --pmos hvt --corners tt,ss_cold,ff_hot --heavy 0.7 --light 0.4 --doubler VARIANT`. The figure is the mean VRECT over the last 20 carrier periods.

## 3 Figure

The table below compares the variant with the doubler as built (L 0.15 um), from the same command on each netlist.

| Corner | VRECT, L 0.15 um (V) | VRECT, L 0.35 um (V) | Efficiency, L 0.15 um (%) | Efficiency, L 0.35 um (%) |
|---|---|---|---|---|
| tt | 1.236 | 1.233 | 84.1 | 80.0 |
| ss_cold | 1.241 | 1.241 | 88.3 | 84.4 |
| ff_hot | 1.220 | 1.220 | 81.9 | 72.2 |

The longer channels did not open a dead band, because the roll-off of the threshold between 0.15 um and 0.35 um is small against VRECT. The larger gate and junction capacitance returns more charge each period, most at ff_hot. VRECT is unchanged within 3 mV and the row is not met. The doubler keeps L 0.15 um.

## 4 Standing

Three attempts bound rect_voltage. A latching bridge cannot exceed 1.285 V at 0.85 V per side and 1 mA behind the bench's 40.5 ohm source (attempt 1). The released mode reaches 1.328 V at ss_cold only (attempt 2), and longer heavy channels change nothing (attempt 3). The best figure that holds at every corner on the whole front end is 1.216 V at ff_hot (heavy testbench, `signoff sim signoff/gratwin.toml heavy --corner ff_hot`), with 1.234 V at tt and 1.239 V at ss_cold, all from the schematic.
