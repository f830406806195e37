# Averaged model

## 1 Design

model/gratwin.va is the averaged front end, written in Verilog-A and compiled by OpenVAF (`make model` writes build/model/gratwin.osdi). It holds three modules, which model/gratwin_model.spice wires as the top cell wires the blocks: gratwin_doubler between the coil ends and VRECT, gratwin_limiter on VRECT, and gratwin_ldo from VRECT to VOUT. Each module is continuous in time and uses no event or delay function.

The doubler follows the equivalent circuit of the cross-coupled converter in "A Cross-Coupled Type AC-DC Converter for Remote Power Feeding to a RFID Tag", section 3.1 (Equivalent Circuit and Power Efficiency), Eq. (17) to (20): an ideal 1:2 ratio from the per-side amplitude to the output with the series resistance R_SC (rsc) on the output. An input loss conductance (gin) across the coil ends stands for the charge that the latch returns from VRECT each period.

The model's input is the square wave that a latched bridge puts on the coil ends, not its fundamental. Behind the series-tuned source a square wave of amplitude Vt draws a loop current of fundamental I1 = (2 amp - 4 Vt/pi)/R, with R = 2 x (16 + 4.26) ohm, and the bridge rectifies it to 2 I1/pi. Seen from the coil ends the source is therefore (pi/2) amp behind (pi^2/8) R = 50.0 ohm, or pi/4 of the per-side amplitude behind 25 ohm on each side. The model testbench uses that source, so V(LA) - V(LB) is the square wave's amplitude and the ideal ratio and R_SC absorb no factor of pi/4. This arithmetic is checked by a test against the fundamental balance.

The doubler has two modes, each one way:

| Mode | Output | Input current |
|---|---|---|
| Latched | VRECT = V(LA, LB) - rsc I | I + gin V(LA, LB) |
| Released | VRECT = (4/pi) V(LA, LB) - vpk - rpk I | (4/pi) I + gpk V(LA, LB) |

In the released mode the bridge lets the coil ends go between conduction intervals, so VRECT follows the peak of the coil voltage, 4/pi of the square-wave amplitude, less a threshold drop (vpk). The bridge delivers the larger of the two currents at the present VRECT, which is the upper envelope of the two load lines. The modes are joined by a sigmoid over 2 uA and each is made one way by a softplus with a 2 mV knee. A mode that a range's block runs never reach is switched off for that range (parameters latched and released).

The limiter is its DC current against VRECT, I = gclamp nclamp ln(1 + exp((VRECT - vclamp)/nclamp)), exponential below the clamp and straight above it.

The LDO delivers VOUT = min(V(VREF) + voffset - rout I, VRECT - vdropout - rdropout I), joined by a softplus over 1 mV, and the blocks on VRECT besides the doubler and the limiter (ldo, por, bias, range_shift) draw iq + gq (VRECT - 1.4 V). VOUT is a voltage-defined branch because a current-defined minimum did not converge at ss_cold (section 7).

## 2 Parameters

Every parameter comes from block runs at the corner of the comparison, made by scripts/model_bench.py in its own run folder. The arithmetic that turns their figures into parameters is scripts/model_params.py, tested by tests/test_model_params.py. The doubler runs are the core alone behind the field network at 0.85 V per side, in the form of the core's own testbench: SEL and SEL_B held from VRECT and VSS through 10 kohm, the 1 nF storage cell, a DC sink, and the top cell's estimated coil-end wire load (read from circuits/gratwin.spice). Each run's input power, VRECT and doubler current give the square-wave amplitude and input current through the source equivalent of section 1.

The table below lists the block runs and what each gives.

| Parameter | Block run | Arithmetic |
|---|---|---|
| rsc, gin | Core, heavy range, 0.5 and 1.5 mA | rsc: least-squares slope of V(LA, LB) - VRECT against I through zero. gin: mean of (Iin - I)/V(LA, LB). |
| vpk, rpk, gpk (light range) | Core, light range, no load and 70 uA (the doubler's delivery with 50 uA on VOUT) | Line through the two points of (4/pi) V(LA, LB) - VRECT against I. gpk: (Iin - (4/pi) I)/V(LA, LB) at 70 uA. |
| latched, released | The no-load point of each range | Released when VRECT lies above V(LA, LB), the latched bound. The light range's latched mode is not characterised. |
| gclamp, vclamp, nclamp | Limiter alone, VRECT swept from 1.2 to 2.0 V in 2 mV steps, coil ends at VSS | Straight line through the points between 10 and 30 mA, then nclamp from the voltage where the sweep crosses 1 uA. |
| voffset, rout | ldo, por, bias, range_shift with VRECT forced at 1.55 V, no load and 1 mA | VOUT at no load less VREF, and the VOUT drop over 1 mA. |
| vdropout, rdropout | The same, VRECT at 1.14 V, 0.5 and 1 mA | Line of VRECT - VOUT against the load. |
| iq, gq | The same, VRECT at 1.30 and 1.55 V, no load | Line of the VRECT current, read at 1.4 V. |

The heavy range's core runs with no load and at 50 uA decide whether that range has a released mode, and print their figures, but fit no value.

The parameters at each corner are given below, from the runs of `make sweeps` (they are also written at the head of doc/sweeps/model_sweep.csv).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| rsc | 39.80 | 40.37 | 55.11 | ohm |
| gin | 126.3 | 76.6 | 137.8 | uS |
| light vpk | 0.2230 | 0.1831 | 0.2540 | V |
| light rpk | 1392 | 1499 | 1341 | ohm |
| light gpk | 9.32 | 5.47 | 18.67 | uS |
| gclamp | 2.587 | 2.003 | 5.163 | S |
| vclamp | 1.7050 | 1.7331 | 1.6949 | V |
| nclamp | 2.49 | 4.42 | 1.99 | mV |
| voffset | 2.36 | 0.46 | 5.25 | mV |
| rout | 5.80 | 5.24 | 8.44 | ohm |
| vdropout | 0.66 | -0.44 | 0.68 | mV |
| rdropout | 20.74 | 32.90 | 18.08 | ohm |
| iq | 24.47 | 17.57 | 29.27 | uA |
| gq | 1.25 | 2.61 | 1.39 | uS |

In the heavy range the core stays latched down to no load at every corner: at 0.85 V per side VRECT is 1.305 V with no load and 1.302 V at 50 uA (tt), both under V(LA, LB), so the heavy range has no released mode. The light range is released at no load and 70 uA (1.477 V and 1.375 V at tt).

## 3 Testbench

Bench model of signoff/gratwin.toml is a command, `python3 scripts/model_bench.py`, which runs once for each corner. It writes its decks into the run folder from the fragments in model/ (core_run.sp, limiter_run.sp, support_run.sp, model_run.sp), each opened by the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, so the doubler is the extracted core wherever the sign-off configuration simulates it. At most two ngspice processes run at once, each on one thread.

The transistor side is benches/heavy.sp itself, on the top cell (circuits/gratwin.spice) at 0.85 V per side, heavy range and 1 mA, so efficiency is measured exactly as the heavy testbench measures it (architecture, section 4). The model side is model_run.sp: the source equivalent of section 1, the model subcircuit and a 1 mA sink on VOUT, solved as an operating point. Its efficiency is the doubler's output power over V(LA, LB) times the current into LA. The model is loaded by `pre_osdi` in that deck's control section and not by `[spice] osdi`, because the latter would load it into every simulation of the configuration.

The bench prints error_points (the absolute difference of the two efficiencies), efficiency_model_pct, efficiency_transistor_pct, vrect_model, vrect_transistor, vout_model, every parameter as param_NAME, and each block run's VRECT and efficiency. A failed simulation, a failed measure, a core run that has not settled after three restarts, a missing build/model/gratwin.osdi (make model builds it, and `make test` depends on it) or a fit that gives a non-physical value prints "error: ..." and no error_points, and the command exits non-zero.

## 4 Results

The figures below come from `signoff sim -j 1 signoff/gratwin.toml model --corner tt,ss_cold,ff_hot`, and the runs of `make sweeps` repeated them exactly. The transistor side is the top cell with the extracted doubler core (merged fingers) and every other block from its schematic, the model side is the averaged model.

| Corner | Efficiency, extracted core (%) | Efficiency, model (%) | Error (points) | VRECT, extracted core (V) | VRECT, model (V) |
|---|---|---|---|---|---|
| tt | 83.659 | 83.643 | 0.016 | 1.2324 | 1.2352 |
| ss_cold | 88.606 | 88.287 | 0.319 | 1.2386 | 1.2384 |
| ff_hot | 81.788 | 81.620 | 0.168 | 1.2151 | 1.2183 |

model_agreement (at most 5 points) is met at every corner.

In `signoff sim -j 1 signoff/gratwin.toml model --corner tt,ss_cold,ff_hot` a corner took 64 to 87 s of wall time and 122 to 165 s of CPU time (the bench's cpu_s figure, all its ngspice processes), with at most two ngspice processes at once. The transistor run of the top cell is about 60 s of it, and the block runs share the other process. The three corners took 3 min 46 s.

## 5 Where the model holds

The model is fitted at 0.85 V per side. In the heavy range it holds for the latched bridge, which the core shows at every load from no load to 1.5 mA at that field. Its efficiency at 1 mA lies between two fitted loads, so the comparison point is an interpolation. The latched load line is not straight: V(LA, LB) - VRECT is about 16 mV at no load and grows at about 27 ohm (tt), while rsc through zero is 40 ohm, so the model's VRECT is a few millivolts off at 0.5 and 1.5 mA and more at no load.

In the light range the model holds in the released mode from no load to 70 uA of doubler current (50 uA on VOUT) at 0.85 V per side. Its light-range efficiency is compared with no transistor run by the bench. The light range's latched mode is not fitted, so a light-range load well beyond that, where the transistors latch (about 80 uA at ff_hot in the bridge characterisation), is outside the model.

At fields above 0.85 V per side the source equivalent still holds for a latched bridge, but the limiter then clamps VRECT, and the model represents only its shunt on VRECT. The limiter's coil-end shunts draw their current through the source network, which a DC sweep cannot reproduce, so they are left out of the model. Their share of the clamp current at 1.3 to 2.0 V per side is not modelled, and the model's efficiency there is a figure of the doubler and the VRECT shunt alone. The limiter's leakage below onset (about 0.3 uA) is below the model's exponential and is also left out.

The model has no ripple, no start-up and no temperature of its own: each corner's parameters are its temperature.

## 6 Sweeps

`make sweeps` (outside CI) runs scripts/model_sweep.py. It runs the model bench at each corner, reads the param_ figures, and runs the model over load (0 to 1 mA in the heavy range, 0 to 50 uA in the light range) against field (0.85, 1.0, 1.3, 1.6 and 2.0 V per side). It writes doc/sweeps/model_sweep.csv, whose first line names the script and the runs. A failed point is kept as a row with empty figures and a comment line giving the reason. Where doc/sweeps/transistor_points.csv exists, the model's error at each of its points goes into doc/sweeps/model_error.csv. That file did not exist when the sweep was last run, so no model_error.csv was written.

The table below gives a few points of the last sweep (model, every point converged).

| Corner | Range | Per side (V) | Load on VOUT | VRECT (V) | VOUT (V) | Efficiency (%) |
|---|---|---|---|---|---|---|
| tt | heavy | 0.85 | 0 | 1.327 | 1.202 | 12.7 |
| tt | heavy | 0.85 | 1 mA | 1.235 | 1.197 | 83.6 |
| tt | heavy | 1.0 | 1 mA | 1.469 | 1.197 | 82.0 |
| tt | heavy | 2.0 | 1 mA | 1.710 | 1.197 | 71.8 |
| tt | light | 0.85 | 50 uA | 1.367 | 1.202 | 71.4 |
| ss_cold | light | 0.85 | 50 uA | 1.410 | 1.200 | 76.7 |
| ff_hot | light | 0.85 | 50 uA | 1.332 | 1.205 | 63.2 |

Efficiency at no load is that of the quiescent current alone, and above about 1.1 V per side VRECT sits on the limiter's clamp. The light-range points at 0.85 V per side can be set beside the light testbench of the README's whole run on commit 52bf92b (extracted core), which gave 64.07% at ff_hot and 76.88% at ss_cold. That run is of an earlier commit and was not repeated here, so the comparison is indicative only.

## 7 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model's operating point failed at ss_cold (`signoff sim signoff/gratwin.toml model --corner ss_cold`, model). | The LDO's pass current was a smooth minimum of two currents with a 2 uA width. With rdropout of 32.9 ohm the regulating and dropout branches cross right at 1 mA, and Newton iteration did not settle on the sharp corner. | VOUT is now a voltage-defined branch, the smooth minimum of the two output levels over 1 mV. |
| The limiter's DC sweep gave 222 mA at 1.74 V (model bench at tt, schematic limiter). | With one coil end tied to VRECT the 400 um coil-end shunt conducted straight from the forced supply. In the circuit it is fed through the source network. | The sweep holds both coil ends at VSS and characterises the VRECT shunt alone (section 5). |
| The light-range no-load core run drifted by 2.4 mV a window after three restarts at tt (extracted core). | The bridge returns about 3 uA from VRECT at no load, so VRECT falls slowly on 1 nF. | The fit uses the doubler's measured current, so a slow drift only moves the point along its load line. The limit is now 5 mV a window (3.4 uA), and a faster drift is still an error. |
| The heavy-range core runs drifted by 7 to 17 mV in 3 us at tt (extracted core). | Too short a run. | The heavy core runs last 5 us, as the core's own testbench does. |

## 8 Planted fault

tests/faults/shunt_gates_cross_coupled.patch, entered as a [[fault]] on the model_agreement row, ties the gates of the limiter's two coil-end shunts to the opposite coil end, as the bridge's own switches are wired. The shunts then act as a second NMOS pair of the bridge, the latch circulates more current, and heavy-range efficiency falls, while the limiter's DC sweep (coil ends at VSS) and the doubler's core runs do not see the change.

The patch was applied to a copy of the project outside the repository and `signoff sim signoff/gratwin.toml model --corner C` was run there. The table below gives the figures (transistor side with the extracted core).

| Corner | Efficiency, extracted core (%) | Efficiency, model (%) | Error (points) | VRECT, extracted core (V) |
|---|---|---|---|---|
| tt | 77.625 | 83.643 | 6.02 | 1.2293 |
| ss_cold | 87.034 | 88.287 | 1.25 | not kept |
| ff_hot | 75.344 | 81.620 | 6.28 | 1.2164 |

The row fails at tt and ff_hot, so the fault is caught, with about 1 point of margin. Reset stayed released in every run. The fault check of the whole run of `.ci/run` on 10ac82b (`signoff run signoff/gratwin.toml`) caught it the same way: 6.2753 points at ff_hot, with 1.2525 to 6.2753 points over the three corners.

Two slips in range_shift were tried first on the heavy testbench in a copy at tt. The SEL_B inverter fed from light_b instead of SEL collapsed VRECT to 1.017 V and asserted reset, so the testbench gave no figure. A hundredfold longer SEL or SEL_B driver moved efficiency by less than 0.4 points.
