# Coil-end stress, attempt 1: stronger bridge conduction and coil-end clamps

This record is attempt 1 for the rows coil_stress, coil_over_rect and coil_under_vss.

## 1 Result

The rows coil_stress, coil_over_rect and coil_under_vss are not met by any variant tried. At 2.0 V per side the coil ends are stressed in three phases of the clamp testbench's field ramp, and each phase has its own cause.

| Phase | Time from field-on | Cause |
|---|---|---|
| Cold start | 0 to 0.5 us | VRECT is below 0.5 V, so no switch has gate drive and the PMOS drain junctions carry the first milliamperes into VRECT. |
| Charging | 0.5 to 1 us | The light segment carries only a few milliamperes, so the coil ends rise towards the open-circuit voltage until junctions conduct. |
| Clamped | after 1 us | The coil-end shunts sit near 0.8 V of gate drive and act as current sinks of about 20 mA, and the rest of the coil current reaches VRECT through the light segment with 0.77 V of overshoot. |

The heavy segments remove most of the stress of the second and third phases but not of the first, because their gate steering has no supply while VRECT is low. A bridge whose heavy gates are wired to the coil ends, with no steering, bounds the cold-start overshoot above VRECT only when its PMOS is low threshold, and it then leaves 0.49 to 0.55 V below VSS on the NMOS side. Such a bridge is also the heavy range permanently, which the light range cannot afford (light_efficiency). In the clamped phase the voltage across the coil ends is at least the peak of VRECT plus both switch drops. With VRECT peaking at 1.73 to 1.82 V under the clamp, the 1.95 V of coil_stress leaves 0.13 to 0.21 V for both drops at about 40 mA, and no variant came below 2.04 V.

## 2 Runs

Every figure comes from the schematic. The variants were run as copies of the doubler and limiter in a plain ngspice deck equal to the clamp testbench's ramp run (1 us field ramp, no load, 4 us, IP in reset and so in the light range), with the sign-off's corner headers and start-up file, one thread a run. At tt the unchanged tree gives the same figures as `signoff sim` of the clamp testbench at 2.0 V per side, run on a work-folder copy of signoff/gratwin.toml that names copies of the cells. Figures are the maxima over the whole run, as the testbench prints them, at 2.0 V per side.

## 3 Variants and figures

The table below gives the stress figures of each variant. Vcoil is clamp.vcoil_max, over is clamp.over_rect_max and under is clamp.under_vss_max.

| Variant | Corner | Vcoil (V) | Over (V) | Under (V) | VRECT peak (V) |
|---|---|---|---|---|---|
| Tree as it stands | tt | 2.677 | 0.971 | 0.645 | 1.743 |
| Tree as it stands | ss_cold | 2.850 | 1.100 | 0.703 | 1.784 |
| Tree as it stands | ff_hot | 2.666 | 0.869 | 0.557 | 1.725 |
| Coil-end shunts 1200 um each | tt | 2.664 | 0.970 | 0.635 | 1.749 |
| Main shunt 40 um | tt | 2.635 | 0.971 | 0.648 | 1.745 |
| Main shunt removed | tt | 2.687 | 0.971 | 0.649 | 1.748 |
| Main shunt 400 um on a 2/3 tap of the gate resistor | tt | 2.694 | 0.971 | 0.651 | 1.745 |
| Self-triggered coil-end clamp, 8 um sense, 57 kohm | tt | 2.555 | 0.852 | 0.841 | 1.735 |
| Self-triggered coil-end clamp, 16 um sense, 23 kohm | tt | 2.508 | 0.833 | 0.798 | 1.735 |
| Heavy range held on by its steering | tt | 2.134 | 0.883 | 0.344 | 1.770 |
| Heavy range held on by its steering | ss_cold | 2.131 | 1.036 | 0.375 | 1.810 |
| Heavy range held on by its steering | ff_hot | 2.092 | 0.783 | 0.252 | 1.739 |
| Heavy range held on, coil-end shunts 1200 um | tt | 2.089 | 0.883 | 0.331 | 1.800 |
| Heavy range held on, main shunt 40 um | tt | 2.107 | 0.883 | 0.344 | 1.767 |
| Overshoot detector selects the heavy range | tt | 2.813 | 0.937 | 0.347 | 1.773 |
| Heavy gates wired to the coil ends | tt | 2.138 | 0.592 | 0.268 | 1.768 |
| Heavy gates wired to the coil ends | ss_cold | 2.157 | 0.747 | 0.299 | 1.805 |
| Heavy gates wired to the coil ends | ff_hot | 2.147 | 0.606 | 0.233 | 1.737 |
| Wired, heavy PMOS pfet_01v8_lvt | tt | 2.191 | 0.242 | 0.554 | 1.774 |
| Wired, heavy PMOS and NMOS low threshold | tt | 2.211 | 0.262 | 0.514 | 1.780 |
| Wired, heavy PMOS and NMOS low threshold | ss_cold | 2.250 | 0.278 | 0.494 | 1.819 |
| Wired, heavy PMOS and NMOS low threshold | ff_hot | 2.169 | 0.246 | 0.487 | 1.760 |
| Wired, coil-end shunts on their own gate, 4 times the gain | tt | 2.046 | 0.592 | 0.248 | 1.780 |
| Wired, coil-end shunts on their own gate, 12 times the gain | tt | 2.044 | 0.592 | 0.248 | 1.789 |
| Limiter clamp holds the heavy range (candidate) | tt | 2.549 | 0.971 | 0.644 | 1.771 |
| Limiter clamp holds the heavy range (candidate) | ss_cold | 2.809 | 1.100 | 0.705 | 1.811 |
| Limiter clamp holds the heavy range (candidate) | ff_hot | 2.346 | 0.869 | 0.575 | 1.739 |

The variants are described below.

1. Coil-end and main shunts. Widening the coil-end shunts, shrinking or removing the main shunt, or moving the main shunt to a tap of the gate resistor leaves every figure within 50 mV. The limiter's gate stays between 0.7 and 1.0 V, where the coil-end shunts are saturated. The coil current peaks at 21 to 35 mA, and the bridge still takes 6.5 mA peaks at 0.8 V of overshoot with no main shunt, although its mean output is only 0.46 mA.
2. Self-triggered coil-end clamp. A pfet_01v8_lvt with its gate on VRECT and its source on the coil end raises the gate of a 400 um NMOS from the coil end to VSS. The sense device needs about 0.55 V of overshoot before the clamp carries the coil current, and the clamp takes charge away from VRECT during the ramp, so the coil ends fly further below VSS.
3. Heavy range by steering. SEL was tied to the doubler's rail and SEL_B to its ground. From 1 us on the overshoot falls to 0.19 to 0.27 V above VRECT and 0.20 to 0.24 V below VSS at tt, but the first 0.5 us are unchanged, because the steering gates and their off-level devices are powered from VRECT.
4. Overshoot detector. Two pfet_01v8_lvt from the coil ends, gated by the rail, charge a 0.2 pF node that decays through 5 Mohm and selects the heavy range through a NOR with SEL. At 0.85 V per side it selects the heavy range only during start-up and returns to the light range 2 us after field-on (tt, VRECT 1.385 V at 4 us). At 2.0 V per side the overshoot of the heavy range is below the detector's threshold, so the bridge cycles between the ranges and the light range's overshoot returns each time.
5. Heavy gates wired. The heavy gates were tied to the opposite coil ends, with no steering, to bound what conduction alone can do. With the high-threshold PMOS the cold-start overshoot stays at 0.59 to 0.75 V. With a low-threshold PMOS the overshoot above VRECT stays below 0.28 V for the whole run, but the cold-start excursion below VSS rises to 0.49 to 0.55 V, also with a low-threshold NMOS of 100 um. No variant of this kind can be a design, since it holds the heavy range on at 0.85 V.
6. Coil-end shunts on their own gate. A second common-gate PMOS from the hold node drives the coil-end shunts into 7.6 or 23 kohm. The clamped overshoot falls to 0.15 to 0.19 V, but VRECT swings by 0.17 to 0.24 V within 0.5 us and still peaks near 1.78 V, so the voltage across the coil ends stays above 2.04 V. The loop had not settled by 4 us.
7. Limiter clamp holds the heavy range. The limiter's shunt gate is brought out as CLAMP and read by range_shift, which holds SEL high while the gate is above about 0.5 V and for about 1 us after it falls. The heavy range then carries the coil current from the first clamp onwards, also in reset. After 1 us the coil ends stay within 0.30 V above VRECT and 0.24 V below VSS, and the voltage across them within 2.16 V, at every corner (same deck, candidate cells). The maxima of the run are unchanged, because they fall in the first microsecond. At 0.85 V per side the limiter stays idle and the range stays light. The candidate's figures for the other testbenches are given in section 5.

## 4 Limits found

The cold start sets over_rect_max and under_vss_max. While VRECT is below about 0.5 V the coil ends can keep within 0.3 V of the rails only through low-threshold switches of several hundred micrometres on both sides, always connected to the opposite coil ends (section 3, item 5), because no node can steer a gate before VRECT exists. The light segment must stay weak (bridge characterisation, section 3), so such a switch cannot be part of it, and the heavy segment is steered from VRECT.

The clamp level sets vcoil_max. The voltage across the coil ends reaches the peak of VRECT plus both switch drops whenever the bridge tops up the storage capacitor. A clamp level near 1.73 V (tt) and 1.77 V (ss_cold) with its carrier ripple leaves too little of the 1.95 V for the drops. Lowering the set point by about 0.1 V would put the onset at ff_hot near 1.58 V, under the architecture's 1.60 V, and would move the limiter's leakage at 1.55 V towards the 1 uA of the specification.

## 5 Candidate

The candidate brings the limiter's shunt gate out as a sixth pin (limiter VRECT VREF LA LB CLAMP VSS) and reads it in range_shift (range_shift RANGE RST_N VOUT VRECT SEL SEL_B CLAMP VSS). The figures below come from `signoff sim` on a configuration that names the candidate cells and copies of the testbenches, with CLAMP wired at the top level and added to the limiter instances of limiter_leak and limiter_loop. The doubler and the other cells are those of the work tree.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| heavy.efficiency_pct | 84.35 | 88.56 | 82.32 | at least 60 |
| light.efficiency_pct | 65.40 | 72.79 | 57.84 | at least 55 |
| startup.ready_us, heavy 0 | 11.19 | 14.88 | 9.69 | at most 20 |
| startup.ready_us, heavy 1 | 11.20 | 14.87 | 9.68 | at most 20 |
| clamp.vrect_max | 1.771 | 1.811 | 1.739 | at most 1.95 |
| clamp.step_vrect_max | 1.771 | 1.810 | 1.740 | at most 1.95 |
| limiter_leak.current_ua | 0.404 | 0.349 | 0.500 | at most 1 |
| limiter_loop.phase_margin, 1 mA | 131.6 | 112.8 | 154.2 | at least 45 |
| limiter_loop.phase_margin, 25 mA | 54.6 | 50.1 | 57.4 | at least 45 |
| quiescent.current_ua, heavy 0 | 113.0 | | | at most 50 |
| quiescent.current_ua, heavy 1 | 20.3 | | | at most 50 |

The work tree without the candidate gave 111.2 uA in the quiescent testbench at tt with heavy 0, so that miss was not caused by the candidate. It came from the testbench starting the bridge at its metastable symmetric point, since mended, after which the tree gives 20.3 uA in both ranges. The clamp peak rises by 27 mV at tt and ss_cold, since the heavy range returns more ripple to the storage capacitor. The stress rows stay as in section 3, because the candidate acts only once the limiter clamps.

The candidate was not merged. It leaves the three rows where they were, it changes the ports of two blocks, and it selects the heavy range during reset, against the rule that the IP always starts and releases from the light range.

## 6 Failures met

The first overshoot detector had the gate and source of its sense devices swapped, so it conducted whenever a coil end was low. It held the heavy range on at 0.85 V per side and left VRECT at 1.315 V with no load at tt, below the light range's start-up level. The detector's devices now take the rail on the gate and the coil end on the source.
