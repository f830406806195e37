# LDO and output capacitor design notes

## 1 Design

The LDO regulates VOUT to VREF with unity gain. A PMOS pass device of 800 um at L = 0.18 um is driven by a five-transistor amplifier whose inputs are shifted down one Vgs by matched lvt NMOS followers, each biased at 1 uA from IBA. The shift keeps the amplifier's tail in saturation with VRECT at 1.14 V at tt, while at ss and -40 C the tail sits near 50 mV and works in triode. The amplifier's tail is 12 uA so that it can pull the pass gate down on a load step, and a 5 uA minimum load holds the pass device on at no load. The mirror devices are at L = 2 um, which raises the amplifier's gain from about 53 to about 60 and trims the load regulation.

The loop is compensated by a 4.1 pF Miller capacitor from the amplifier output to VOUT. Its nulling resistance is 130 kohm in parallel with a triode PMOS whose gate sits one pass Vsg below VOUT. That voltage comes from a replica at 1/800 of the pass device, with a cascode that holds the replica's drain near VOUT so it also follows the pass device in dropout. The zero therefore tracks the output pole, which moves by about two decades between no load and 1 mA.

The pass gate is fed from the amplifier output through an 11 kohm res_high_po. With the 0.76 pF gate capacitance of the pass device this is a pole near 19 MHz, above the loop's unity-gain frequency and below twice the carrier. At 27 MHz the Miller capacitor ties the amplifier output to VOUT, and without the resistor the pass gate follows VOUT, so the full VRECT ripple appears as source-gate voltage and the pass device passes it as current. Behind the resistor the pass gate rides on VRECT through its own Cgs, and the pass device acts as a current source at the ripple frequency. The first cut had 22 kohm. Halving it gave back about 2 degrees of phase margin and 6 to 8 mV on the low point of a 1 us load ramp, at the cost of some ripple on VOUT (section 4).

DROP comes from a second small pair on the shifted inputs, with 3:2 widths and a 0.25 uA tail, so it rises once VOUT is about 30 mV below VREF. Without IBA (VREF late or absent) a long PMOS stack pulls the amplifier's mirror down, which holds the pass gate at VRECT, and discharges VOUT.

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

All figures in this section come from the schematic, made by `signoff sim -j 2 signoff/gratwin.toml ldo_dc ldo_loop quiescent slow_ramp startup --corner tt,ss_cold,ff_hot` on commit a94a404. The ldo_dc figures at each corner are the nominal run and the range of the 30 mismatch samples.

The table below gives the DC output at the four points of ldo_dc, in volts.

| Corner | 1.22 V, no load | 1.22 V, 1 mA | 1.95 V, 1 mA | 1.95 V, no load | 30 samples |
|---|---|---|---|---|---|
| tt | 1.2020 | 1.1914 | 1.1977 | 1.2033 | 1.1844 to 1.2127 |
| ss_cold | 1.2001 | 1.1883 | 1.1966 | 1.2015 | 1.1815 to 1.2109 |
| ff_hot | 1.2034 | 1.1921 | 1.1980 | 1.2071 | 1.1849 to 1.2167 |

The next table gives the quiescent currents at VRECT 1.55 V and no load from the same runs. The LDO figure includes the 5 uA minimum load and the bias figure includes both 1 uA outputs. The ldo_quiescent row (at most 20 uA) is judged at tt only.

| Corner | LDO (uA) | Bias (uA) |
|---|---|---|
| tt | 19.7 | 2.35 |
| ss_cold | 13.8 | 2.00 |
| ff_hot | 22.8 | 2.76 |

Under mismatch at tt the LDO current spans 15.4 to 22.7 uA, because the tail and the minimum load scale with IBA. The first cut drew 16.3 uA at tt.

The last point of ldo_dc holds VRECT at 1.14 V with 1 mA. VOUT is 1.1186 V at tt, 1.1076 V at ss_cold and 1.1213 V at ff_hot (dropout of 19 to 32 mV), and DROP is at 1.139 V. At 1.55 V and no load DROP is below 0.1 V at every corner.

The loop gain is measured by ldo_loop with a Norton injection across the 20 ohm sense line. The table gives the phase margin in degrees at each point of VRECT and load.

| Corner | 1.22 V, 0 | 1.22 V, 50 uA | 1.22 V, 1 mA | 1.95 V, 0 | 1.95 V, 50 uA | 1.95 V, 1 mA |
|---|---|---|---|---|---|---|
| tt | 77.2 | 101.6 | 119.9 | 55.7 | 49.0 | 101.9 |
| ss_cold | 76.8 | 104.6 | 135.5 | 58.4 | 48.6 | 103.9 |
| ff_hot | 82.5 | 98.6 | 111.9 | 59.6 | 54.4 | 95.8 |

The unity-gain frequency runs from 225 kHz to 4.6 MHz. The lowest margin, 48.6 degrees at 1.95 V and 50 uA at ss_cold, is 2.2 degrees under the first cut's (50.8) and 3.6 degrees above the row's 45. The next table gives the output impedance at 1 MHz (ohm) and the supply rejection at 1 MHz (dB) at tt, from the same runs. The other corners are within 20% and 2 dB of these.

| Figure | 1.22 V, 0 | 1.22 V, 50 uA | 1.22 V, 1 mA | 1.95 V, 0 | 1.95 V, 50 uA | 1.95 V, 1 mA |
|---|---|---|---|---|---|---|
| zout_1mhz_ohm | 1321 | 236 | 23 | 1620 | 278 | 23 |
| rejection_1mhz_db | 7.5 | 3.6 | 1.1 | 18.5 | 13.9 | 11.1 |

slow_ramp gives vout_dev of 3.0 mV at tt, 1.0 mV at ss_cold and 6.0 mV at ff_hot. IBA reaches 0.5 uA at VRECT of 0.66, 0.81 and 0.58 V, and VOUT enters 1.16 V at VRECT 1.165 V.

## 4 Carrier ripple

In the whole front end at 1.3 V per side, heavy range and 1 mA, the bridge pulls VRECT down by about 140 mV in 8 ns at each commutation, so VRECT carries a sawtooth of 1.61 to 1.76 V at 27 MHz. The frontend bench judges the largest distance of VOUT from VREF while loaded. The table gives its figures for three versions of the cell: the first cut without a gate resistor and the 22 kohm version, both from `signoff sim signoff/gratwin.toml frontend --corner CORNER` on their own commits, and the present cell (11 kohm, 12 uA tail) from `signoff sim -j 2 signoff/gratwin.toml regulation field_dip vref_late frontend --corner tt,ss_cold,ff_hot` on commit a94a404. All are schematic.

| Corner | LDO | VOUT low (V) | VOUT high (V) | vout_dev (V) |
|---|---|---|---|---|
| tt | no gate resistor | 1.1564 | 1.2214 | 0.0430 |
| tt | 22 kohm | 1.1798 | 1.2151 | 0.0196 |
| ss_cold | 22 kohm | 1.1835 | 1.2081 | 0.0160 |
| ff_hot | 22 kohm | 1.1817 | 1.2101 | 0.0177 |
| tt | 11 kohm | 1.1724 | 1.2180 | 0.0270 |
| ss_cold | 11 kohm | 1.1785 | 1.2114 | 0.0209 |
| ff_hot | 11 kohm | 1.1775 | 1.2152 | 0.0219 |

The figures in the rest of this section were made with the 22 kohm cell and were not repeated. The small-signal transfer from VRECT to VOUT at 27.12 MHz, with VRECT at 1.68 V and 1 mA (an AC run in the work folder), falls from 0.69 to 0.24 at tt, from 0.73 to 0.23 at ss_cold and from 0.67 to 0.26 at ff_hot. The VRECT waveform of the first-cut frontend run at tt, replayed into the LDO alone in the work folder, gives 65 mV peak to peak on VOUT with the first cut and 34 mV with the gate resistor. The mean of VOUT under that ripple is 3.6 mV below VREF.

## 5 Special cases

A load ramp from 0 to 1 mA in 1 us with VRECT forced at 1.32 V behind 1 ohm (a testbench in the work folder, not a project testbench) gives a VOUT low point of 1.1496 V at tt, 1.1327 V at ss_cold and 1.1457 V at ff_hot with the present cell, against 1.1283, 1.1124 and 1.1217 V with the 22 kohm cell. The note on the LDO's load-ramp low point gives the variants that were tried.

With VREF held at 0, VOUT follows VRECT during a 1 us ramp to 1.9 V (1.00 V at tt, 0.82 V at ss_cold, 1.22 V at ff_hot) until the idle stack has risen, and is discharged to below 1 mV before VREF arrives at 20 us. Once VREF has risen, VOUT enters 1.16 V within 1.0 us at tt, 0.2 us at ff_hot and 3.3 us at ss_cold (work folder, VRECT forced).

The loop, the ramp and the dropout were also run at crossed corners, outside CI, with work-folder configurations that add those corners and name the cell (ldo_loop and ldo_dc of the project without mismatch samples, and the work-folder ramp at VRECT of 1.25, 1.55 and 1.95 V), schematic. The table gives the least phase margin of the six ldo_loop points, the ramp's lowest low point and the output at 1.14 V and 1 mA, for the present cell and, in parentheses, for the 22 kohm cell.

| Corner | Least margin (deg) | Ramp low point (V) | VOUT at 1.14 V, 1 mA (V) |
|---|---|---|---|
| ss, 85 C | 53.4 (56.8) | 1.145 (1.119) | 1.1190 (1.1181) |
| ff, -40 C | 42.9 (46.2) | 1.158 (1.143) | 1.1178 (1.1169) |
| sf, -40 C, high R and C | 37.9 (41.7) | 1.161 (1.145) | 1.0858 (1.0827) |
| fs, 85 C, low R and C | 54.0 (55.6) | 1.142 (1.118) | 1.1254 (1.1250) |
| tt, high R and C | 51.8 (55.4) | 1.146 (1.122) | 1.1181 (1.1171) |
| tt, low R and C | 46.3 (49.3) | 1.155 (1.137) | 1.1192 (1.1183) |
| ss, -40 C, low R and C | 48.3 (49.9) | 1.133 (1.118) | 1.1080 (1.1077) |
| ff, 85 C, high R and C | 60.5 (57.2) | 1.131 (1.094) | 1.1201 (1.1191) |

Every least margin falls at 1.95 V and 50 uA. The ramp now clears 1.13 V at every crossed corner, including ff and 85 C with high R and C, where the 22 kohm cell missed the step row. Two crossed cases miss the 45 degrees of the stability row. At ff and -40 C the margin is 42.9 degrees, and at sf and -40 C it is 37.9 degrees, where the loop gain at 1.22 V and 1 mA also has no unity crossing and the dropout is 54 mV, as with the earlier cells. A nulling resistance of about 100 kohm with a 5.1 pF Miller capacitor restores 48.7 degrees at ff and -40 C (43.2 at sf and -40 C, at least 54.9 at the three corners), but the ramp's low point at ss_cold then falls to 1.1276 V, under the 1.13 V that the POR needs, so it was not taken. About 100 kohm with 4.4 pF and a gate resistor of about 7 kohm gives 48.4 degrees at ff and -40 C, 43.0 at sf and -40 C and at least 54.4 at the three corners, with the ramp's low point at 1.1446, 1.1316 and 1.1487 V at ff_hot, ss_cold and tt (work-folder runs at VRECT 1.32 V). Its carrier ripple and the whole front end were not run, so it is not taken yet.

The step and reset rows were also run on the whole front end at two crossings, ss at 85 C and ff at -40 C, by `signoff sim -j 2 signoff/gratwin.toml field_loss regulation --corner ss_cold --at temp=85 --at amp=0.85 --at heavy=1` (and with `--corner ff_hot --at temp=-40`), then for regulation alone with `--at amp=1.3,2.0`, on commit a94a404 (schematic). The table gives the heavy range.

| Crossing | amp (V) | vout, no load and 1 mA (V) | vout_min (V) | vout_max (V) | rst_n_min (V) |
|---|---|---|---|---|---|
| ss, 85 C | 0.85 | 1.2045 and 1.1940 | 1.1435 | 1.2521 | 1.1435 |
| ss, 85 C | 1.3 | 1.2046 and 1.1979 | 1.1450 | 1.2468 | 1.1450 |
| ss, 85 C | 2.0 | 1.2046 and 1.1979 | 1.1456 | 1.2469 | 1.1455 |
| ff, -40 C | 0.85 | 1.1994 and 1.1904 | 1.1571 | 1.2284 | 1.1571 |
| ff, -40 C | 1.3 | 1.1999 and 1.1949 | 1.1576 | 1.2258 | 1.1577 |
| ff, -40 C | 2.0 | 1.1999 and 1.1952 | 1.1580 | 1.2259 | 1.1580 |

Every step, regulation and reset figure is met at both crossings. The field_loss row gives 1.0679 V at ss and 85 C and 1.0805 V at ff and -40 C, and is missed there too. The light range was not run at the crossings.

The project's whole-circuit regulation bench was run with `signoff sim -j 2 signoff/gratwin.toml regulation field_dip vref_late frontend --corner tt,ss_cold,ff_hot` on commit a94a404 (schematic). The table gives the heavy range, where the step rows are judged.

| Corner | amp (V) | vout, no load and 1 mA (V) | vout_min (V) | vout_max (V) |
|---|---|---|---|---|
| tt | 0.85 | 1.2022 and 1.1938 | 1.1494 | 1.2404 |
| tt | 1.3 | 1.2024 and 1.1965 | 1.1514 | 1.2371 |
| tt | 2.0 | 1.2024 and 1.1967 | 1.1513 | 1.2371 |
| ss_cold | 0.85 | 1.1994 and 1.1923 | 1.1323 | 1.2406 |
| ss_cold | 1.3 | 1.2006 and 1.1953 | 1.1395 | 1.2338 |
| ss_cold | 2.0 | 1.2006 and 1.1955 | 1.1404 | 1.2340 |
| ff_hot | 0.85 | 1.2046 and 1.1909 | 1.1462 | 1.2466 |
| ff_hot | 1.3 | 1.2056 and 1.1969 | 1.1451 | 1.2435 |
| ff_hot | 2.0 | 1.2056 and 1.1970 | 1.1452 | 1.2433 |

The low point is at least 1.1323 V at every corner and amplitude, above the 1.13 V that the POR's brown-out detector needs, and RST_N stays high through every run (reset_held, lowest 1.1323 V). In the light range VOUT stays between 1.1877 and 1.2154 V. With the 22 kohm cell the low points were 1.1108 V at ss_cold and 0.85 V per side and 1.1196 to 1.1287 V elsewhere.

## 6 Failures met

The table lists each design failure, its cause and the fix.

| Failure | Cause | Fix |
|---|---|---|
| 19 degrees of phase margin at 1.95 V and no load, 0.4 us response | Plain Miller compensation: the output pole (gm of 6 uA over 114 pF) sits near 120 kHz at no load. | Nulling resistance added. |
| A fixed nulling resistance of 100 to 300 kohm left 3 to 10 degrees at 1.95 V and 1 mA | The zero that suits no load is two decades too low at 1 mA. | Triode PMOS driven from a replica, so the zero tracks the output pole. |
| VOUT 37 mV high at ff_hot, 1.95 V, no load | L = 0.15 um leaked 6.6 uA with the gate 0.13 V below VRECT, more than the minimum load. | L = 0.18 um (13 nA at Vsg = 0), width raised from 600 to 800 um to keep the dropout. |
| DROP never rose in dropout | The flag read the amplifier's mirror current, but in dropout the output device leaves saturation and the tail current returns to the mirror side. | Separate comparator pair on the shifted inputs. |
| With VREF at 0, VOUT charged to 1.47 V (tt) and 1.55 V (ff_hot) | No IBA, so the amplifier floated and the pass gate lagged VRECT. | Idle stack pulls the mirror down and discharges VOUT while IBA is absent. |
| 47 degrees at 1.95 V and no load, ff and -40 C, and tt with low R | The no-load output pole against a 3.2 pF Miller capacitor and 100 kohm. | 4.1 pF and 130 kohm. |
| frontend vout_dev of 0.043 V at tt against 0.040 V | The Miller capacitor tied the pass gate to VOUT at 27 MHz, so 88% of the VRECT ripple appeared as source-gate voltage. A bypass capacitor from gate to VRECT (3 to 7 pF) and a current-buffer compensation cut the phase margin at 1.95 V to 6 to 23 degrees. A 6 pF capacitor to VRECT switched in by a second tracking PMOS halved the ripple, but VOUT fell to 0.90 V on the 1 us load ramp. | 22 kohm between the amplifier output and the pass gate. |
| Load ramp low point of 0.98 to 1.09 V with 1 to 4 pF from the pass gate to VRECT behind the gate resistor | The amplifier slews the pass gate with its 8 uA tail, and the added capacitor must be recharged by the full gate swing of 0.34 V. | Capacitor left out. The pass device's own Cgs is enough. |
| 46 to 48 degrees at 1.95 V and 50 uA with the input pair at L = 2 um | The larger pair loads the 1 uA followers, a pole near 20 MHz. | Only the mirror at L = 2 um. |
| Load-ramp low point of 1.111 V at ss_cold, under the 1.13 V that the brown-out detector needs | At ss and -40 C the tail sits near 50 mV in triode and gives 4.5 of its 8 uA, and the 22 kohm gate resistor slows the pass gate. Wider followers or input pairs gave the tail its headroom but put the pass device in dropout at 1.22 V and 1 mA. | 12 uA tail, 11 kohm gate resistor, dropout flag at 0.25 uA to hold the quiescent budget (note on the LDO's load-ramp low point). |

The output impedance at 1 MHz and the rejection near 1 MHz miss the budgets of the design review (60 ohm, 20 dB) at no load and at 50 uA. They are budgets, not rows, and the step rows are met on the work-folder ramp above.
