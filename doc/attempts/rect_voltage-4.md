# rect_voltage, attempt 4: active heavy range

## 1 Change

The heavy PMOS gates were taken out of the doubler (ports GA and GB) and driven from a new block, heavy_gate, with its supply on the doubler's side of the efficiency meter. The heavy NMOS pair and the light segment kept their cross-coupled gates. Two variants of heavy_gate were simulated, both with one common-gate comparator (or pair) per side of the own coil end against VRECT, biased from a 1 uA input and engaged above about 0.2 mA of load.

| Variant | Turn-on of a heavy PMOS | Turn-off | Netlist |
|---|---|---|---|
| Opposite | From the opposite coil end, as in the latched bridge | Comparator at about +13 mV, then latched off until the own coil end falls | doc/attempts/rect_voltage-4/heavy_gate_opposite.spice |
| Own | From the opposite coil end, but only once the own coil end is above VRECT (turn-on comparator at about -10 mV) | Turn-off comparator with a 30% larger sink, armed after 3 ns high, then latched off until the own coil end falls | doc/attempts/rect_voltage-4/heavy_gate.spice |

The doubler of the attempt is doc/attempts/rect_voltage-4/doubler.spice (the product doubler without its PMOS-gate steering). Neither variant was drawn, and the product tree keeps the latched gating. heavy_gate carries its devices' junction areas but no estimated wire loads, so its figures below are those of a schematic without wiring; the drawn core's coil-end and gate wiring would slow its comparators further.

## 2 Run

The core testbench of the attempt (doc/attempts/rect_voltage-4/active_core.sp) is the drawn core's bench with heavy_gate added: field at 0.85 V per side, 1 nF and a 1 mA sink, SEL held high, IBC a 1 uA source and ILOAD the 1.25 uA that the LDO's replica carries at 1 mA, so the comparators stay engaged. The doubler is the schematic, with no extraction. The command is `signoff sim doc/attempts/rect_voltage-4/attempt.toml active_core --corner CORNER --schematic` (the opposite variant with heavy_gate_opposite.spice named in the configuration), run on 2026-12-23 in the work tree. The figures are means over the last 20 of 54 carrier periods.

## 3 Figures

The table below gives both variants beside the latched heavy range of the same schematic core (the doubler's own rows, README section 3, extracted core: 1.215 to 1.239 V, 40 pC).

| Corner | Variant | VRECT (V) | Efficiency (%) | Reverse charge (pC a period) | Coil end above VRECT (V) |
|---|---|---|---|---|---|
| tt | Opposite | 1.242 | 81.3 | 44.5 | 0.047 |
| ss_cold | Opposite | 0.797 | 55.5 | 1.1 | 0.639 |
| ff_hot | Opposite | 1.227 | 78.9 | 41.1 | 0.080 |
| tt | Own | 1.275 | 81.9 | 27.5 | 0.168 |
| ss_cold | Own | 1.253 | 76.9 | 11.3 | 0.661 |
| ff_hot | Own | 1.394 | 72.6 | 37.7 | 0.636 |

The opposite variant gains nothing at tt and ff_hot, and at ss_cold its standard-threshold logic does not switch on 1.2 V, so the heavy PMOS stay off and the coil ends ride the drain junctions. The own variant reaches 1.275 V at tt with the coil end 0.17 V above VRECT and less than 70% of the latched reverse charge, but its comparator thresholds move with the corner: at ff_hot the turn-on comparator keeps the PMOS on with the coil end 80 mV below VRECT (4.4 mA reverse), and at ss_cold the turn-on is late and the coil ends conduct through the drain junctions (0.66 V). No variant holds at every corner, so the row stays unmet. The best figure at every corner is still the latched one, 1.2151 V at ff_hot (README section 3).

## 4 Analysis of the non-latching bridge

A bridge whose incoming PMOS turns on from the opposite coil end commutes the moment the outgoing PMOS turns off: the falling coil end turns the incoming PMOS on, which lifts the other coil end, which turns its NMOS on. The coil ends are then a square wave of plus and minus VRECT with no released interval, whatever the comparator does. Its fundamental, 4/pi of VRECT, must stay under the 1.7 V open-circuit amplitude less the drop of the fundamental current I1 = pi/2 times 1 mA across the loop's 40.5 ohm and two switches:

    VRECT <= pi/4 * (1.7 V - (40.5 ohm + 2 * Rsw) * 1.571 mA)

That is 1.285 V with ideal switches and 1.251 V at the heavy segment's 14 ohm, the latched bound of attempt 1, below both the 1.30 V aim of the active range and the specification's 1.40 V. In the opposite variant the comparator turns the PMOS off near zero current, the bridge flips, and the source, still in its positive half, drives up to 2.4 mA back through the incoming PMOS for about 12 ns at tt: the reverse charge stays at 41 to 44 pC.

Only a bridge that releases its coil ends between conduction intervals can pass that bound. The one-way bridge of doc/attempts/rect_voltage-4/oneway_bridge.sp (ideal forward-only switches of resistance Rsw, 3 pF on each coil end, the testbenches' field network, `ngspice -b doc/attempts/rect_voltage-4/oneway_bridge.sp`) gives the bound of a perfect comparator:

| Rsw (ohm) | 1 | 3 | 5 | 10 | 14 | 20 |
|---|---|---|---|---|---|---|
| VRECT (V) | 1.413 | 1.405 | 1.396 | 1.375 | 1.359 | 1.334 |

So 1.40 V needs switches of about 4 ohm, 3.5 times the heavy segment (about 2400 um of hvt PMOS, 4.2 pF a gate), with a comparator that neither conducts reverse current nor lets the coil end into the drain junction. Each nanosecond of turn-off delay at the measured 4 mV/ns slope of the coil end near zero current (14 ohm, 0.3 mA/ns) must be met by about 4 mV of offset, and each nanosecond of turn-on delay lets the coil end rise by 0.25 to 0.35 V, so the coil-end row's 0.3 V allows about 1 ns. The own variant shows both limits: its thresholds are set where the raw current-mode node crosses an inverter's threshold, which moves by tens of millivolts with the corner.

Gate-drive cost at ff_hot, where the 60% row is tightest: turn-off recharges each gate from VRECT every period, C times VRECT times 13.56 MHz, 23 uA a side at 1.2 pF and 80 uA a side at 4.2 pF near 1.40 V. With 20 uA of comparator reference that is about 66 or 180 uA beside the 1 mA load, about 5 or 13 points of efficiency. The latched heavy range has 81.8% at ff_hot on the extracted core (README section 3), and a one-way bridge returns almost no charge, so the 60% row would hold even with the 4 ohm switches; the limit is the comparator's accuracy and speed, not its power.

## 5 Standing

rect_voltage stays unmet and binding, with its best figure 1.2151 V at ff_hot from the latched range on the extracted core. The architecture's active range (turn-on from the opposite coil end) is bounded by the square-wave argument above at 1.251 V at 14 ohm, so it cannot meet the row, nor its own 1.30 V aim. A released bridge can, with about 4 ohm switches and a comparator pair whose thresholds are set by a differential stage rather than by an inverter's threshold, which was not built here.
