# LDO and output capacitor design notes

## 1 Design

The LDO (circuits/ldo.spice) regulates VOUT to VREF with unity gain. A PMOS pass device of 800 um at L = 0.18 um is driven by a five-transistor amplifier whose inputs are shifted down one Vgs by matched lvt NMOS followers, each biased at 1 uA from IBA. The shift keeps the amplifier's tail in saturation with VRECT at 1.14 V. The amplifier's tail is 8 uA so that it can slew the pass gate, and a 5 uA minimum load holds the pass device on at no load.

The loop is compensated by a 4.1 pF Miller capacitor from the pass gate to VOUT. Its nulling resistance is 130 kohm in parallel with a triode PMOS whose gate sits one pass Vsg below VOUT. That voltage comes from a replica at 1/800 of the pass device, with a cascode that holds the replica's drain near VOUT so it also follows the pass device in dropout. The zero therefore tracks the output pole, which moves by about two decades between no load and 1 mA.

DROP comes from a second small pair on the shifted inputs, with 3:2 widths, so it rises once VOUT is about 30 mV below VREF. Without IBA (VREF late or absent) a long PMOS stack pulls the amplifier's mirror down, which holds the pass gate at VRECT, and discharges VOUT.

circuits/vout_cap.spice holds 28 MIM units of 45 um x 45 um, 114 pF nominal and 101 pF at the low capacitance corner.

## 2 Ports

The cell has these ports.

| Port | Direction | Function |
|---|---|---|
| VRECT | supply | Rectified node, source of the pass device. |
| VREF | input | 1.2 V reference, gates only. |
| IBA | input | 1 uA from the bias block into a diode-connected nfet_01v8. |
| VOUT | output | Regulated 1.2 V. |
| DROP | output | VRECT-domain logic, high in dropout. |
| VSS | ground | Substrate. |

## 3 Results

All figures in this section come from the schematic. The benches ran through `signoff sim -j 2 signoff/gratwin.toml BENCH --corner CORNER`. The ldo_dc figures at each corner are the nominal run (`--samples 0`) and the range of the 30 mismatch samples.

The table below gives the DC output at the four points of ldo_dc, in volts.

| Corner | 1.22 V, no load | 1.22 V, 1 mA | 1.95 V, 1 mA | 1.95 V, no load | 30 samples |
|---|---|---|---|---|---|
| tt | 1.2008 | 1.1889 | 1.1954 | 1.2028 | 1.1801 to 1.2141 |
| ss_cold | 1.1989 | 1.1862 | 1.1945 | 1.2008 | 1.1772 to 1.2131 |
| ff_hot | 1.2022 | 1.1891 | 1.1951 | 1.2067 | 1.1802 to 1.2176 |

The next table gives the quiescent currents at VRECT 1.55 V and no load from the same runs. The LDO figure includes the 5 uA minimum load and the bias figure includes both 1 uA outputs.

| Corner | LDO (uA) | Bias (uA) |
|---|---|---|
| tt | 16.3 | 2.35 |
| ss_cold | 12.5 | 2.00 |
| ff_hot | 18.7 | 2.76 |

Under mismatch at tt the LDO current spans 12.6 to 18.9 uA, because the tail and the minimum load scale with IBA.

The last point of ldo_dc holds VRECT at 1.14 V with 1 mA. VOUT is 1.1175 V at tt, 1.1068 V at ss_cold and 1.1202 V at ff_hot (dropout of 20 to 33 mV), and DROP is at 1.139 V. At 1.55 V and no load DROP is below 0.1 V at every corner.

The loop gain is measured by ldo_loop with a Norton injection across the 20 ohm sense line. The table gives the phase margin in degrees at each point of VRECT and load.

| Corner | 1.22 V, 0 | 1.22 V, 50 uA | 1.22 V, 1 mA | 1.95 V, 0 | 1.95 V, 50 uA | 1.95 V, 1 mA |
|---|---|---|---|---|---|---|
| tt | 81.2 | 103.1 | 113.8 | 59.0 | 65.8 | 102.0 |
| ss_cold | 79.7 | 106.2 | 126.0 | 62.2 | 64.4 | 103.0 |
| ff_hot | 86.4 | 100.4 | 106.9 | 59.3 | 67.9 | 98.0 |

The unity-gain frequency runs from 250 kHz to 3.0 MHz. The next table gives the output impedance at 1 MHz (ohm) and the supply rejection at 1 MHz (dB) at tt, from the same runs. The other corners are within 30% and 3 dB of these.

| Figure | 1.22 V, 0 | 1.22 V, 50 uA | 1.22 V, 1 mA | 1.95 V, 0 | 1.95 V, 50 uA | 1.95 V, 1 mA |
|---|---|---|---|---|---|---|
| zout_1mhz_ohm | 1352 | 272 | 26 | 1655 | 364 | 30 |
| rejection_1mhz_db | 7.9 | 3.1 | 0.9 | 18.3 | 11.5 | 8.8 |

slow_ramp gives vout_dev of 2.3 mV at tt, 0.2 mV at ss_cold and 5.4 mV at ff_hot. IBA reaches 0.5 uA at VRECT of 0.66, 0.81 and 0.58 V, and VOUT enters 1.16 V at VRECT 1.164 V.

## 4 Special cases

A load ramp from 0 to 1 mA in 1 us with VRECT forced behind 1 ohm (a bench in the work folder, not a project bench) gives a VOUT low point of 1.127 to 1.142 V and a high point of 1.237 to 1.253 V over the three corners and VRECT of 1.25, 1.55 and 1.95 V.

Carrier ripple on VRECT reaches VOUT almost unattenuated at 1 mA. With 100 mV peak to peak at 13.56 MHz on VRECT (1.6 V, 1 mA) VOUT carries 85 to 89 mV peak to peak at all three corners. At 1 mA the output pole sits near the carrier, and the Miller capacitor ties the pass gate to VOUT rather than to VRECT. For this compensation the fraction of ripple that passes is about the output pole over the carrier frequency, and that pole must stay above the loop's unity-gain frequency. The rows that use the low and high points of VOUT therefore depend on the carrier ripple that reaches VRECT.

With VREF held at 0, VOUT follows VRECT during a 1 us ramp to 1.9 V (0.95 V at tt, 1.11 V at ff_hot) until the idle stack has risen, and is discharged to below 1 mV within 2 us after. Once VREF arrives, VOUT regulates within 1 us at tt and ff_hot and within 8 us at ss_cold.

The loop and the step were also run at crossed corners, outside CI, with the work-folder benches. The table gives the least phase margin of the six points, the step's lowest low point over VRECT of 1.25, 1.55 and 1.95 V, and the output at 1.14 V and 1 mA.

| Corner | Least margin (deg) | Step low point (V) | VOUT at 1.14 V, 1 mA (V) |
|---|---|---|---|
| ss, 85 C, high R and C | 63 | 1.130 | 1.1190 |
| ff, -40 C, low R and C | 57 | 1.150 | 1.1177 |
| tt, high R and C | 61 | 1.136 | 1.1180 |
| tt, low R and C | 57 | 1.146 | 1.1192 |
| ss, -40 C, low R and C | 58 | 1.129 | 1.1087 |
| ff, 85 C, high R and C | 62 | 1.111 | 1.1199 |
| sf, -40 C, high R and C | 54 | 1.153 | 1.0836 |
| fs, 85 C, low R and C | 62 | 1.130 | 1.1259 |

At sf and -40 C the dropout at 1.14 V is 56 mV, over the 40 mV aim. A pass device of 1000 um brings it to 45 mV at a cost of 1.5 degrees and 5 mV on the step, so it was not taken.

Some of the project's whole-circuit benches were also run with plain ngspice in the work folder (cells as they stood at the time, schematic, not through signoff). The table gives the results.

| Bench | Corner | Condition | Result |
|---|---|---|---|
| regulation | tt | amp 0.85, heavy | vout 1.201 and 1.191, vout_min 1.139, vout_max 1.248 |
| regulation | ss_cold | amp 0.85, heavy | vout_min 1.133, vout_max 1.256 |
| regulation | tt | amp 1.3, heavy | vout 1.202 and 1.193, vout_min 1.099, vout_max 1.258 |
| regulation | tt | amp 2.0, heavy | vout_min 0.922, vout_max 1.476 (earlier LDO compensation) |
| startup | tt, ss_cold, ff_hot | amp 0.85, light | ready_us 9.8, 13.5, 10.1 |
| quiescent | tt | heavy 0 and 1 | current_ua 24.2 and 24.2 |

At amp 1.3 the low point comes from carrier ripple, not from the step. VRECT swings 1.46 to 1.82 V at the carrier with 1 mA, and VOUT between 1.10 and 1.26 V, while its mean is 1.193 V. At amp 2.0 VRECT swings 1.37 to 2.10 V at the carrier. For the step rows to hold, the carrier ripple on VRECT at 1 mA must stay under about 90 mV peak to peak.

## 5 Failures met

The table lists each design failure, its cause and the fix.

| Failure | Cause | Fix |
|---|---|---|
| 19 degrees of phase margin at 1.95 V and no load, 0.4 us response | Plain Miller compensation: the output pole (gm of 6 uA over 114 pF) sits near 120 kHz at no load. | Nulling resistance added. |
| A fixed nulling resistance of 100 to 300 kohm left 3 to 10 degrees at 1.95 V and 1 mA | The zero that suits no load is two decades too low at 1 mA. | Triode PMOS driven from a replica, so the zero tracks the output pole. |
| VOUT 37 mV high at ff_hot, 1.95 V, no load | L = 0.15 um leaked 6.6 uA with the gate 0.13 V below VRECT, more than the minimum load. | L = 0.18 um (13 nA at Vsg = 0), width raised from 600 to 800 um to keep the dropout. |
| DROP never rose in dropout | The flag read the amplifier's mirror current, but in dropout the output device leaves saturation and the tail current returns to the mirror side. | Separate comparator pair on the shifted inputs. |
| With VREF at 0, VOUT charged to 1.47 V (tt) and 1.55 V (ff_hot) | No IBA, so the amplifier floated and the pass gate lagged VRECT. | Idle stack pulls the mirror down and discharges VOUT while IBA is absent. |
| 47 degrees at 1.95 V and no load, ff and -40 C, and tt with low R | The no-load output pole against a 3.2 pF Miller capacitor and 100 kohm. | 4.1 pF and 130 kohm (least margin 54 degrees over all corners run). |
| Supply ripple at 13.56 MHz passes at 1 mA | See section 4. A bypass capacitor from gate to VRECT (3 to 7 pF) and a current-buffer compensation cut the phase margin at 1.95 V to 6 to 23 degrees. A 6 pF capacitor to VRECT switched in by a second tracking PMOS halved the ripple, but VOUT then fell to 0.90 V on the 1 us load ramp. | Open. |

The output impedance at 1 MHz and the rejection near 1 MHz miss the budgets of the design review (60 ohm, 20 dB) at no load and at 50 uA. They are budgets, not rows, and the step rows are met on the work-folder ramp above.
