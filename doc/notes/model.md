# Averaged model

## 1 Design

model/gratwin.va is the averaged front end, written in Verilog-A and compiled by OpenVAF (`make model` writes build/model/gratwin.osdi). It holds three modules, which model/gratwin_model.spice wires as the top cell wires the blocks: gratwin_doubler between the coil ends and VRECT, gratwin_limiter on VRECT and the coil ends, and gratwin_ldo from VRECT to VOUT. Each module is continuous in time and uses no event or delay function.

The doubler follows the equivalent circuit of the cross-coupled converter in "A Cross-Coupled Type AC-DC Converter for Remote Power Feeding to a RFID Tag", section 3.1 (Equivalent Circuit and Power Efficiency), Eq. (17) to (20): an ideal 1:2 ratio from the per-side amplitude to the output with the series resistance R_SC (rsc) on the output. An input loss conductance (gin) across the coil ends stands for the charge that the latch returns from VRECT each period.

The model's input is the square wave that a latched bridge puts on the coil ends, not its fundamental. Behind the series-tuned source a square wave of amplitude Vt draws a loop current of fundamental I1 = (2 amp - 4 Vt/pi)/R, with R = 2 x (16 + 4.26) ohm, and the bridge rectifies it to 2 I1/pi. Seen from the coil ends the source is therefore (pi/2) amp behind (pi^2/8) R = 50.0 ohm, or pi/4 of the per-side amplitude behind 25 ohm on each side. The model testbench uses that source, so V(LA) - V(LB) is the square wave's amplitude and the ideal ratio and R_SC absorb no factor of pi/4. This arithmetic is checked by a test against the fundamental balance.

The doubler has two modes, each one way:

| Mode | Output | Input current |
|---|---|---|
| Latched | VRECT = V(LA, LB) - rsc I | I + gin V(LA, LB) |
| Released | VRECT = (4/pi) V(LA, LB) - vpk - rpk I | (4/pi) I + gpk V(LA, LB) |

In the released mode the bridge lets the coil ends go between conduction intervals, so VRECT follows the peak of the coil voltage, 4/pi of the square-wave amplitude, less a threshold drop (vpk). The bridge delivers the larger of the two currents at the present VRECT, which is the upper envelope of the two load lines. The modes are joined by a sigmoid over 2 uA and each is made one way by a softplus with a 2 mV knee. A mode that a range's block runs never reach is switched off for that range (parameters latched and released).

The heavy range can take either of two forms, which its loaded block runs choose. In the latched form (the present bridge) the loaded points lie under the latched bound and the heavy range is the latched mode. In the non-latching form, which the active heavy range is meant to give, the loaded points lie above that bound, and the heavy range is the released mode fitted through them, an ideal ratio with a series resistance (rpk) and a small drop (vpk). The bench prints the form as param_nonlatching (0 or 1). A mix of the two, one loaded point on each side of the bound, is an error.

The limiter's VRECT shunt is its DC current against VRECT, I = gclamp nclamp ln(1 + exp((VRECT - vclamp)/nclamp)), exponential below the clamp and straight above it. The coil shunt runs from coil end to coil end, shares the VRECT shunt's gate and is the same device type at ten times its width, so with one coil end at VRECT and the other at VSS, as the latched bridge holds them, it carries kcoil times the VRECT shunt's current (9.06 at tt). It sees VRECT across it in both half-cycles, so the model draws coil_duty kcoil I (coil_duty 1) across the coil ends, signed by a tanh of V(LA, LB) over 10 mV, and the source delivers that current on top of the doubler's. The field enters through the source equivalent and VRECT alone.

Before the coil shunt the limiter had a shunt from each coil end to VSS, twice the VRECT shunt's width each, which conducted only while its coil end was high (kcoil 3.91, coil_duty 0.5). In a transistor run of that top cell at 1.3 V per side, 1 mA and tt (work copy with meters on the shunts' drains, extracted core, last 20 periods) the two shunts carried 1.47 mA on average while their coil ends were high, against 0.70 mA in the VRECT shunt, a ratio of 2.09 against the model's 1.96. The model's error figures at 1.3 and 2.0 V per side below were made with that limiter, and the model sweep has not been rerun with the coil shunt.

The LDO delivers VOUT = min(V(VREF) + voffset - rout I, VRECT - vdropout - rdropout I), joined by a softplus over 1 mV, and the blocks on VRECT besides the doubler and the limiter (ldo, por, bias, range_shift) draw iq + gq (VRECT - 1.4 V). VOUT is a voltage-defined branch because a current-defined minimum did not converge at ss_cold (section 7).

## 2 Parameters

Every parameter comes from block runs at the corner of the comparison, made by scripts/model_bench.py in its own run folder. The arithmetic that turns their figures into parameters is scripts/model_params.py, tested by tests/test_model_params.py, and the deck handling is tested by tests/test_model_bench.py. The doubler runs are the core's own testbench (benches/core.sp) at 0.85 V per side: SEL and SEL_B held from VRECT and VSS through 10 kohm, the 1 nF storage cell and a DC sink. The model bench rewrites the testbench's lines of iload, tstop, vstart, cwire and drift_max, so the core's start is written once. cwire is the top cell's estimated wire load on LA (read from circuits/gratwin.spice), placed on both coil ends, and the core's own rows keep none. Each run's input power, VRECT and doubler current give the square-wave amplitude and input current through the source equivalent of section 1.

The table below lists the block runs and what each gives.

| Parameter | Block run | Arithmetic |
|---|---|---|
| rsc, gin | Core, heavy range, 0.5 and 1.5 mA (latched form) | rsc: least-squares slope of V(LA, LB) - VRECT against I through zero. gin: mean of (Iin - I)/V(LA, LB). |
| vpk, rpk, gpk (heavy range) | The same runs (non-latching form) | As the light range's, through the 0.5 and 1.5 mA points. |
| vpk, rpk, gpk (light range) | Core, light range, no load and 70 uA (the doubler's delivery with 50 uA on VOUT) | Line through the two points of (4/pi) V(LA, LB) - VRECT against I. gpk: (Iin - (4/pi) I)/V(LA, LB) at 70 uA. |
| latched, released | The no-load point of each range | Released when VRECT lies above V(LA, LB), the latched bound. The light range's latched mode is not characterised. |
| gclamp, vclamp, nclamp | Limiter alone, VRECT swept from 1.2 to 2.0 V in 0.5 mV steps, LA held at VRECT through a meter and LB at VSS | VRECT shunt current (VRECT supply less LA's meter): straight line through the points between 10 and 30 mA, then nclamp from the voltage where the sweep crosses 1 uA. The fine step is needed because the loop's DC gain puts the whole clamp within about 10 mV. |
| kcoil, coil_duty | The same sweep, LA's meter | kcoil: least-squares ratio through zero of the coil shunt's current to the VRECT shunt's, over the points where the latter carries 10 to 30 mA. coil_duty: 1, since the coil shunt sees VRECT across it in both half-cycles. |
| nonlatching | The heavy range's loaded points (0.5 and 1.5 mA) | 1 when both lie above the latched bound, 0 when neither does. |
| voffset, rout | ldo, por, bias, range_shift with VRECT forced at 1.55 V, no load and 1 mA | VOUT at no load less VREF, and the VOUT drop over 1 mA. |
| vdropout, rdropout | The same, VRECT at 1.14 V, 0.5 and 1 mA | Line of VRECT - VOUT against the load. |
| iq, gq | The same, VRECT at 1.30 and 1.55 V, no load | Line of the VRECT current, read at 1.4 V. |

The heavy range's core runs with no load and at 50 uA decide whether that range has a released mode, and print their figures, but fit no value.

The parameters at each corner are given below, from the model bench runs of scripts/model_sweep.py on commit 5c564e7 (they are also written at the head of doc/sweeps/model_sweep.csv). The limiter's rows are those of the earlier limiter; with the coil shunt the model bench (`signoff sim signoff/gratwin.toml model --corner tt,ss_cold,ff_hot` on commit 8f17125) gives gclamp 3.189, 1.400 and 7.139 S, vclamp 1.7019, 1.7079 and 1.7063 V, nclamp 7.69, 6.88 and 9.82 mV, and kcoil 9.059, 9.009 and 9.093 at tt, ss_cold and ff_hot, with coil_duty 1.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| nonlatching | 0 | 0 | 0 | |
| rsc | 39.80 | 40.36 | 55.11 | ohm |
| gin | 126.3 | 76.6 | 137.7 | uS |
| light vpk | 0.2230 | 0.1831 | 0.2540 | V |
| light rpk | 1392 | 1499 | 1341 | ohm |
| light gpk | 9.32 | 5.47 | 18.67 | uS |
| gclamp | 2.587 | 2.003 | 5.163 | S |
| vclamp | 1.7050 | 1.7331 | 1.6949 | V |
| nclamp | 2.49 | 4.42 | 1.99 | mV |
| kcoil | 3.913 | 3.908 | 3.906 | |
| coil_duty | 0.5 | 0.5 | 0.5 | |
| voffset | 2.36 | 0.46 | 5.25 | mV |
| rout | 5.80 | 5.24 | 8.44 | ohm |
| vdropout | 0.66 | -0.44 | 0.68 | mV |
| rdropout | 20.74 | 32.90 | 18.08 | ohm |
| iq | 24.47 | 17.57 | 29.27 | uA |
| gq | 1.25 | 2.61 | 1.39 | uS |

In the heavy range the core stays latched down to no load at every corner: at 0.85 V per side VRECT is 1.305 V with no load and 1.302 V at 50 uA (tt), both under V(LA, LB), so the heavy range has no released mode. The light range is released at no load and 70 uA (1.477 V and 1.375 V at tt).

## 3 Testbench

Bench model of signoff/gratwin.toml is a command, `python3 scripts/model_bench.py`, which runs once for each corner. It writes its decks into the run folder from benches/core.sp and the fragments in model/ (limiter_run.sp, support_run.sp, model_run.sp), each opened by the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, so the doubler is the extracted core wherever the sign-off configuration simulates it. A testbench's include of a cell that $SIGNOFF_NETLIST holds is dropped. A core run whose VRECT drifts by more than 5 mV a window prints the core testbench's unsettled error with its drift and level, and the bench starts it again from VRECT moved on by twice its drift, at most three times. At most two ngspice processes run at once, each on one thread.

The transistor side is benches/heavy.sp itself, on the top cell (circuits/gratwin.spice) at 0.85 V per side, heavy range and 1 mA, so efficiency is measured exactly as the heavy testbench measures it (architecture, section 4). The model side is model_run.sp: the source equivalent of section 1, the model subcircuit and a 1 mA sink on VOUT, solved as an operating point. Its efficiency is the doubler's output power over V(LA, LB) times the current into LA. The model is loaded by `pre_osdi` in that deck's control section and not by `[spice] osdi`, because the latter would load it into every simulation of the configuration.

The bench prints error_points (the absolute difference of the two efficiencies), efficiency_model_pct, efficiency_transistor_pct, vrect_model, vrect_transistor, vout_model, every parameter as param_NAME, and each block run's VRECT and efficiency. A failed simulation, a failed measure, a core run that has not settled after three restarts, a missing build/model/gratwin.osdi (make model builds it, and `make test` depends on it) or a fit that gives a non-physical value prints "error: ..." and no error_points, and the command exits non-zero.

## 4 Results

The figures below come from the model bench runs of scripts/model_sweep.py (`signoff sim signoff/gratwin.toml model --corner C`, one corner at a time) on commit 5c564e7. The transistor side is the top cell with the extracted doubler core (merged fingers) and every other block from its schematic, the model side is the averaged model. Before the core's testbench took over the doubler runs the errors were 0.016, 0.319 and 0.168 points. The core testbench adds its reverse-current source and prints its figures in microamperes and microwatts, and which of these moves the figure by up to 2 thousandths of a point was not checked.

| Corner | Efficiency, extracted core (%) | Efficiency, model (%) | Error (points) |
|---|---|---|---|
| tt | 83.659 | 83.642 | 0.017 |
| ss_cold | 88.606 | 88.288 | 0.319 |
| ff_hot | 81.788 | 81.622 | 0.166 |

model_agreement (at most 5 points) is met at every corner. At 0.85 V per side the limiter does not clamp, so the coil-end shunts carry nothing in the model and the figures are those of the doubler and the LDO.

In `signoff sim -j 1 signoff/gratwin.toml model --corner tt,ss_cold,ff_hot` a corner took 64 to 87 s of wall time and 122 to 165 s of CPU time (the bench's cpu_s figure, all its ngspice processes), with at most two ngspice processes at once. The transistor run of the top cell is about 60 s of it, and the block runs share the other process. The three corners took 3 min 46 s.

## 5 Where the model holds

The model is fitted at 0.85 V per side. In the heavy range it holds for the latched bridge, which the core shows at every load from no load to 1.5 mA at that field. Its efficiency at 1 mA lies between two fitted loads, so the comparison point is an interpolation. The latched load line is not straight: V(LA, LB) - VRECT is about 16 mV at no load and grows at about 27 ohm (tt), while rsc through zero is 40 ohm, so the model's VRECT is a few millivolts off at 0.5 and 1.5 mA and more at no load.

In the light range the model holds in the released mode from no load to 70 uA of doubler current (50 uA on VOUT) at 0.85 V per side. Its light-range efficiency is compared with no transistor run by the bench. The light range's latched mode is not fitted, so a light-range load well beyond that, where the transistors latch (about 80 uA at ff_hot in the bridge characterisation), is outside the model.

At fields above 0.85 V per side the source equivalent still holds for a latched bridge, and the limiter clamps VRECT through its VRECT shunt and its coil-end shunts. The table below gives the model's error at the transistor points of the clamped heavy range, from doc/sweeps/model_error.csv (scripts/model_sweep.py on commit 5c564e7, against doc/sweeps/transistor_points.csv, extracted core, tt).

| Per side (V) | Load on VOUT | Efficiency, extracted core (%) | Efficiency, model (%) | Error (points) |
|---|---|---|---|---|
| 1.3 | 0 | 28.73 | 31.43 | 2.70 |
| 1.3 | 1 mA | 42.68 | 43.54 | 0.86 |
| 2.0 | 0 | 29.81 | 28.48 | 1.33 |
| 2.0 | 1 mA | 32.18 | 30.68 | 1.50 |

The clamped points are within 5 points. Transistor points above 0.85 V exist at tt only, and none at 1.0 or 1.6 V per side, so the model between them and at the other corners is not compared. The coil-end duty of 0.5 is that of the latched bridge and is not characterised for the non-latching form. The limiter's leakage below onset (about 0.3 uA) is below the model's exponential and is left out.

The model has no ripple, no start-up and no temperature of its own: each corner's parameters are its temperature.

## 6 Sweeps

`make sweeps` (outside CI) runs scripts/model_sweep.py. It runs the model bench at each corner, reads the param_ figures, and runs the model over load (0 to 1 mA in the heavy range, 0 to 50 uA in the light range) against field (0.85, 1.0, 1.3, 1.6 and 2.0 V per side). It writes doc/sweeps/model_sweep.csv, whose first line names the script and the runs. A failed point is kept as a row with empty figures and a comment line giving the reason. Where doc/sweeps/transistor_points.csv exists, the model's error at each of its points goes into doc/sweeps/model_error.csv. The last sweep was `build/venv/bin/python scripts/model_sweep.py` on commit 5c564e7 against the transistor points of commit 535cbe0, which were not run again.

The table below gives a few points of the last sweep (model, every point converged).

| Corner | Range | Per side (V) | Load on VOUT | VRECT (V) | VOUT (V) | Efficiency (%) |
|---|---|---|---|---|---|---|
| tt | heavy | 0.85 | 0 | 1.327 | 1.202 | 12.7 |
| tt | heavy | 0.85 | 1 mA | 1.235 | 1.197 | 83.6 |
| tt | heavy | 1.0 | 1 mA | 1.469 | 1.197 | 82.0 |
| tt | heavy | 1.3 | 1 mA | 1.701 | 1.197 | 43.5 |
| tt | heavy | 2.0 | 1 mA | 1.707 | 1.197 | 30.7 |
| tt | light | 0.85 | 50 uA | 1.367 | 1.202 | 71.4 |
| ss_cold | light | 0.85 | 50 uA | 1.410 | 1.200 | 76.7 |
| ff_hot | light | 0.85 | 50 uA | 1.332 | 1.205 | 63.2 |

Efficiency at no load is that of the quiescent current alone, and above about 1.1 V per side VRECT sits on the limiter's clamp. The light-range points at 0.85 V per side can be set beside the light testbench of the README's whole run on commit 52bf92b (extracted core), which gave 64.07% at ff_hot and 76.88% at ss_cold. That run is of an earlier commit and was not repeated here, so the comparison is indicative only.

## 7 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The limiter sweep had one point between 10 and 30 mA at ff_hot, so the clamp's line could not be fitted (model bench on the limiter with the hold ceiling). | The loop's DC gain takes the VRECT shunt from 30 uA to 60 mA within 20 mV, and the sweep stepped 2 mV. | The sweep steps 0.5 mV. |
| With LB held at VSS, the fit refused the coil shunt: it carried 17 to 21 times the VRECT shunt's current below the clamp against 9.2 in it (model bench on the limiter with the coil shunt and a standard VRECT shunt). | A low-threshold coil shunt beside a standard VRECT shunt conducts relatively more at a low gate. | The VRECT shunt is the coil shunt's type and length, and the ratio stays near 9. |
| The model's operating point failed at ss_cold (`signoff sim signoff/gratwin.toml model --corner ss_cold`, model). | The LDO's pass current was a smooth minimum of two currents with a 2 uA width. With rdropout of 32.9 ohm the regulating and dropout branches cross right at 1 mA, and Newton iteration did not settle on the sharp corner. | VOUT is now a voltage-defined branch, the smooth minimum of the two output levels over 1 mV. |
| The limiter's DC sweep gave 222 mA at 1.74 V (model bench at tt, schematic limiter). | With one coil end tied to VRECT the 400 um coil-end shunt conducted straight from the forced supply. In the circuit it is fed through the source network. | Each coil end now has its own meter, and the VRECT shunt's current is the supply's less the coil-end meters. |
| The model was 40 to 58 points high at 1.3 and 2.0 V per side (model sweep against the transistor points, tt). | The coil-end shunts were not in the model, and at those fields they take more clamp current than the VRECT shunt. | The coil-end current across the input (section 1). |
| With the coil-end current fitted as a softplus of its own (gcoil, vcoil, ncoil), the model was still 34 to 37 points high at 1.3 V per side and 3.3 to 3.5 points at 2.0 V (tt, trial fit outside the bench). | Below about 5 mA the VRECT supply current also holds the fast path's 1.9 kohm, so the coil-end pair's own curve has a sharper onset, and at the model's averaged VRECT it carried too little. In the circuit the shunts conduct in peaks where the ratio of the clamp region holds. | The coil-end current is kcoil times the VRECT shunt's, with kcoil from the clamp region: 2.7 and 0.9 points at 1.3 V, 1.3 and 1.5 points at 2.0 V. |
| The light-range no-load core run drifted by 2.4 mV a window after three restarts at tt (extracted core). | The bridge returns about 3 uA from VRECT at no load, so VRECT falls slowly on 1 nF. | The fit uses the doubler's measured current, so a slow drift only moves the point along its load line. The limit is now 5 mV a window (3.4 uA), and a faster drift is still an error. |
| The heavy-range core runs drifted by 7 to 17 mV in 3 us at tt (extracted core). | Too short a run. | The heavy core runs last 5 us, as the core's own testbench does. |

## 8 Planted fault

The former fault of the model_agreement row tied the gates of the limiter's two coil-end shunts to the opposite coil end. The limiter run now holds both coil ends at VRECT, so under that fault the coil-end pair carries 0.347 A where the VRECT shunt carries 34 uA (sweep at tt), and the coil-end fit refuses it, since the model's coil-end current follows the VRECT shunt's. The runs see the fault, so it no longer tests the row, and it was taken out.

The fault is now tests/faults/lb_wire_load.patch, entered as a [[fault]] on the model_agreement row: the top cell's estimated wire load on LB is 22 pF instead of 1 pF. The doubler's runs put the wire load entered for LA on both coil ends, and the limiter and support runs have no coil-end wire load, so no parameter changes. On the heavy testbench (work copy, tt, extracted core) 10 pF gave 78.49% and 22 pF 70.86%, against 83.66% without the patch, with reset held.

The patch was applied to a copy of the project outside the repository and `signoff sim signoff/gratwin.toml model --corner tt,ss_cold,ff_hot -j 1` was run there, with the worktree at commit 5c564e7. The table below gives the figures (transistor side with the extracted core).

| Corner | Efficiency, extracted core (%) | Efficiency, model (%) | Error (points) | VRECT, extracted core (V) |
|---|---|---|---|---|
| tt | 70.859 | 83.642 | 12.78 | 1.2148 |
| ss_cold | 73.457 | 88.288 | 14.83 | 1.2253 |
| ff_hot | 70.043 | 81.622 | 11.58 | 1.1964 |

The row fails at every corner, with at least 6.6 points of margin over its 5 points, and every parameter came out as in the clean run, so the runs do not see the fault.

Two slips in range_shift, which drives SEL in the compared run but not in the doubler's runs, were tried first on the heavy testbench in a copy at tt. SEL_B's pull-up gated from light_b instead of SEL fights the pull-down, and SEL_B sat at 0.196 V in the heavy range, which moved efficiency from 83.66% to 83.76%. SEL_B's pull-down gated from light_b leaves SEL_B floating in the heavy range, and VRECT fell to 0.918 V and reset asserted, so the testbench gave no figure. Earlier, the SEL_B inverter fed from light_b instead of SEL collapsed VRECT to 1.017 V and asserted reset, and a hundredfold longer SEL or SEL_B driver moved efficiency by less than 0.4 points. The heavy segments' gate drive is thus either whole or lost, and a slip there either does not move the figure or leaves no figure.
