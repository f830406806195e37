# Doubler core layout

## 1 Floorplan

The doubler core is drawn by layout/doubler.py with klayout.db and built by `make layout` into build/gds/doubler.gds. The device sizes sit in one table at the top of the script and agree with circuits/doubler.spice. Every device is drawn as groups of fingers with 0.29 um contacted diffusions. Each group has its poly bar and gate strap below the diffusion and its drain and source buses (met2 under met3) above it, so no wire crosses a gate.

The cell is four bands stacked from top to bottom, each in its own tap ring:

1. Bridge PMOS (pfet_01v8_hvt under hvtp) in an n-well with an n-tap ring on VRECT.
2. Steering PMOS (the pfet_01v8_lvt halves of the transmission gates and the pfet_01v8 off-level devices) in a second n-well and n-tap ring.
3. Steering NMOS (the nfet_01v8_lvt halves and the nfet_01v8 off-level devices) in a p-tap ring on VSS.
4. Bridge NMOS (nfet_01v8) in a second p-tap ring.

The NMOS and PMOS groups are therefore always separated by two rings, which also collect the carriers injected when the coil ends forward-bias drain junctions at field-on. The bridge bands carry extra tap strips between the slots, so every diffusion lies within the latch-up distance of a tap.

Each band is divided into four slots of 17 um. The heavy PMOS of each side is four groups of 34 fingers in two rows (A B B A over B A A B), and the heavy NMOS two groups of 10 fingers in one row (A B B A), so the LA and LB devices share one centroid. The light segment sits in the two middle slots. The steering devices of the A groups (gna and gpa, passed from LB) sit in the left half and those of the B groups in the right half, mirrored.

Four met4 straps cross every band in each slot, one for each of LA, LB, VRECT and VSS. The right half repeats the left in mirror image with LA and LB exchanged, so both coil ends have the same neighbours. Each group bus is tied by via3 to the strap of its net above it, and the straps of each net are joined by met3 ties above and below the bands. The steered gate nets (gna, gnb, gpa, gpb) and SEL and SEL_B run in met2 tracks between the rows and in met3 lines along the left edge. Ports are labelled in the top cell, LA, LB, VRECT and VSS on met4 and SEL and SEL_B on met3. A plot of the layout is in doc/plots/doubler_layout.png, made by `$PYTHON_EXE layout/plot.py`.

## 2 Size

The cell measures 81.0 um by 159.35 um (12,907 um2, the doubler.area_um2 figure of `signoff run signoff/doubler.toml`). The slots take 68 um of the width and the gate lines on the left 9.6 um. Of the height, the bridge PMOS band takes 43.65 um, each steering band 18.25 um, the bridge NMOS band 27.7 um and the gaps between bands 2.5 um each. The met3 ties with their clearance take 22 um above and 22 um below the bands.

## 3 Wiring

The wiring is sized for 100 mA peak in a coil end. The kit's technology LEF for the standard cells gives met3 and met4 an RMS limit of 14.9 mA/um and an average limit of 6.8 mA/um at a junction temperature of 90 C. Mean currents are small (VRECT carries 1 mA at full load and the coil ends carry none), so the RMS limit governs. The table below gives each wire, the peak current that it carries and the resulting peak density.

| Wire | Layer | Width (um) | Number | Peak current (mA) | Peak density (mA/um) |
|---|---|---|---|---|---|
| Strap, LA LB VRECT VSS | met4 | 3.5 | 4 a net | 50 (one NMOS group) | 14.3 |
| Tie, LA LB VRECT VSS | met3 | 4.0 | 2 a net | 100 (shared by both) | 12.5 |
| Bridge group bus | met2 under met3 | 2.5 | 2 a group | 50 (NMOS), 25 (PMOS) | 14.5 in met3 |
| Steering group bus | met2 under met3 | 1.5 | 2 a group | gate charge only | |
| Gate track | met2 | 0.5 | 1 a net a channel | gate charge only | |
| Gate line, SEL SEL_B gna gnb gpa gpb | met3 | 1.0 | 1 a net | gate charge only | |

The bus figure takes the share of met3 in the stack (73% from the sheet resistances of 0.047 and 0.125 ohm/sq). Every figure is a peak density against an RMS limit, which holds with margin because each device conducts for half a period at most. The level above must connect each of LA, LB, VRECT and VSS at both ties, because one tie alone would carry 25 mA/um at 100 mA peak.

## 4 Extracted capacitance

Magic extracts capacitance only (`parasitics = "c"`). The extraction of `signoff run signoff/doubler.toml` gives 1999 fF of wiring in all (the doubler.wiring_fF figure). The table below gives the total wiring capacitance of each net, read from build/extracted/doubler.spice as written by `signoff extract signoff/doubler.toml doubler` on the same layout.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| LA | 583 | 292 to VRECT, 129 to VSS, 116 to LB |
| LB | 586 | 301 to VRECT, 125 to VSS, 116 to LA |
| VRECT | 1393 | 682 to VSS, 292 to LA, 301 to LB |
| VSS | 1021 | 682 to VRECT |
| gpa, gpb | 106, 113 | 43 and 51 to VRECT |
| gna, gnb | 52, 62 | 19 and 22 to VSS |

The coil ends carry about 0.58 pF each, mostly between their met4 straps and the VRECT buses below them. That is below the 1 pF a side that the top level already estimates for the coil-end wiring (circuits/gratwin.spice), which stays in place for the routing outside the core. The 0.68 pF between VRECT and VSS adds to the storage.

## 5 Results

The core configuration (`signoff run signoff/doubler.toml`) checks DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen, and simulates Magic's extracted netlist on the core bench (benches/core.sp), with the core alone behind the field network into the 1 nF storage and a DC sink. Its rows are core_efficiency (heavy range, 1 mA, at least 60%) and the core's own light-range row (70 uA, held to the specification's light-range limit of at least 55%). The table below gives the extracted figures of that run on the final layout, beside the schematic figures of `signoff sim signoff/doubler.toml core --corner tt,ss_cold,ff_hot --schematic`.

| Corner | Range | Load | VRECT (V) | Reverse charge (pC) | Efficiency, extracted (%) | Efficiency, schematic (%) |
|---|---|---|---|---|---|---|
| tt | heavy | 1 mA | 1.236 | 42.6 | 83.67 | 84.82 |
| ss_cold | heavy | 1 mA | 1.241 | 28.0 | 88.08 | 88.01 |
| ff_hot | heavy | 1 mA | 1.220 | 35.2 | 81.64 | 82.77 |
| tt | light | 70 uA | 1.378 | 2.4 | 71.74 | 70.17 |
| ss_cold | light | 70 uA | 1.410 | 1.9 | 77.94 | 78.20 |
| ff_hot | light | 70 uA | 1.358 | 3.1 | 63.19 | 60.90 |

Both rows are met at every corner, and the run ended SIGNOFF PASS with zero DRC errors in both decks and an LVS match. In the heavy range the extraction costs about 1.1 points at tt and ff_hot. In the light range the extracted core is 1.6 to 2.3 points above its schematic at tt and ff_hot, with less reverse charge. The cause of that difference was not investigated.

The whole front end (`signoff run signoff/gratwin.toml`) simulates the same layout through the merged netlist of section 6. In that run the heavy-range efficiency was 81.7% at ff_hot (83.6% at tt, 88.6% at ss_cold) and the light-range efficiency 62.8% at ff_hot (71.6% at tt, 76.6% at ss_cold), with the light PMOS pair at 12 fingers of 4 um and L 0.5 um. Its other rows are listed in signoff/pending as before.

## 6 Simulation time

Magic extracts one device a finger, 360 against the schematic's 20. Every timing run shared the machine with other work, so its load average is given with it. The table below gives the times of `time signoff sim signoff/gratwin.toml heavy --corner tt` for each netlist of the doubler.

| Doubler netlist | Devices | Layout | Wall time (s) | CPU time (s) | Efficiency at tt (%) | Load average |
|---|---|---|---|---|---|---|
| Schematic (`--schematic`) | 20 | | 40.8 | 41.1 | 84.71 | 4 to 5 |
| Magic, one device a finger | 344 | first | 468 | 314 | 83.54 | 6 to 8, beside a core run |
| Magic, one device a finger | 344 | first | 228 | 227 | 83.54 | 5 to 10 |
| Merged fingers | 20 | first | 47.6 | 47.3 | 83.55 | 5 to 10 |
| Magic, one device a finger | 360 | final | 212.5 | 212.8 | 83.57 | 5 |
| Merged fingers | 20 | final | 47.7 | 47.9 | 83.59 | 4 to 5 |

The first layout had the earlier light PMOS pair (4 fingers at L 0.15 um) and 1.5 um buses. The per-finger netlist runs 5.2 to 5.6 times as long as the schematic (11.5 times beside a run of the core configuration), and the merged one 1.17 times, with the efficiency within 0.02 points of the per-finger figure. The whole run of both configurations on the final layout, with the merged netlist in the front end, took 1312 s for `signoff run signoff/gratwin.toml` and 393 s for `signoff run signoff/doubler.toml` (28.4 minutes), on the shared machine at a load average of 10 to 12 on 8 cores. The core configuration took 342 s when run again after the core bench's last change (a closer start and a 2 mV settling limit in the light range). After the core bench gained its load, run length, start and wire-load parameters for the model's doubler runs (defaults as before, no coil-end wire load), `signoff run signoff/doubler.toml -j 1` on commit ce1c2a2 passed with the same worst figures, 81.643% in the heavy range and 63.19% in the light range at ff_hot (extracted core), and its simulations took 1278 s on one process.

The per-finger netlist is more than 2.5 times slower than the schematic, so `make merged` runs scripts/merge_fingers.py on Magic's netlist. It merges fingers that share model, gate, bulk, length and drain and source nets into one device with summed width, finger count, areas and perimeters, and keeps every capacitor. The doubler's cell in signoff/gratwin.toml points its `extracted =` at the result (build/extracted/doubler_merged.spice), which signoff matches against the schematic. The core configuration keeps Magic's own netlist. The merge is tested by tests/test_merge_fingers.py, which `make merged` runs first.

## 7 Failures met

**Latch-up distance (Magic DRC, LU.3).** The first layout had taps only in the band rings, and 81 places of p-diffusion in the middle of the bridge PMOS band lay more than 15 um from an n-tap (`signoff run signoff/doubler.toml --only drc,lvs`, first layout). Tap strips now run between the slots of both bridge bands, joined to the rings in tap, li1 and met1.

**Bus current density.** The first layout had 1.5 um group buses and 3 um ties. Each heavy NMOS group is 4.7 um wide, so one of its two straps lies 3.4 to 7.6 um beyond the end of its diffusion, and a 1.5 um bus would carry the group's 50 mA peak there at 33 mA/um. The bridge buses are now 2.5 um and the ties 4 um. No check reports this, and it was found by arithmetic.

No LVS failure was met. The planted layout fault (tests/faults/swapped_heavy_group.patch) places one heavy PMOS group of the LA half as an LB group, and LVS reports xpha at W 510 um and xphb at W 850 um against 680 um in the schematic.
