..
   ==============================================================================
   design_review.rst  Gratwin design review findings and their coverage
   ==============================================================================

Gratwin design review
=====================

1. Findings
-----------

The architecture was reviewed before any circuit was designed, by working
concrete cases through the plan with arithmetic and square-law transients of
the bridge. A second review of the plan added the cases of section 2. Each
finding below gives the failing case, its severity, the fix and the bench or
run that covers it. Section 6 gives the state of each in the whole
sign-off run that the README names.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 0.85 V per side, heavy range, 1 mA. The bridge latches after each
       current reversal, so the coil ends become a square wave and VRECT is
       bounded by pi/4 of the 1.7 V open-circuit amplitude (1.335 V), short of
       the specification's 1.40 V.
     - Serious
     - Budgets start from VRECT of 1.22 V at 1 mA. The PMOS pair is high
       threshold to shorten the latched interval. rect_voltage is attempted
       three times and then stands unmet with its best figure.
     - heavy bench (rect_voltage, heavy_efficiency, reverse charge);
       bridge characterisation note; rect_voltage attempt records.
   * - 2
     - 0.85 V, light range, 80 uA from the doubler. A 50 ohm light segment
       trips the latch only at about 4 mA of loop current, giving about 21%.
     - Serious
     - The light segment is weak on purpose, sized from the bridge
       characterisation at tt and ss_cold and checked at ff_hot.
     - light bench (light_efficiency).
   * - 3
     - 2.0 V, no load. Carrier ripple of about 100 mV and 10 ns of limiter
       delay on a 4 V/us rise carry a clamp held at 1.88 V past 1.95 V.
     - Serious
     - The DC clamp level is budgeted at 1.80 V or less at 25 mA.
     - clamp bench (clamp), limiter_loop bench (limiter_stability).
   * - 4
     - 0 to 1 mA step in 1 us with VOUT 25 mV low. 100 ohm of output
       impedance with peaking ends at 1.055 V.
     - Serious
     - Output impedance below 60 ohm up to 1 MHz, current within 120 ns from
       zero load, 20 dB of rejection of the VRECT droop near 1 MHz.
     - regulation bench (step_low, step_high); ldo_loop bench prints the
       output impedance at 1 MHz.
   * - 5
     - ss_cold, VRECT falling through the assert point. A comparator with
       1.2 V inputs needs about 1.35 V of supply.
     - Serious
     - Input stages of the POR comparator and the LDO error amplifier work
       with almost no headroom above their common mode.
     - por bench at ss_cold; regulation bench at 0.85 V.
   * - 6
     - 0.75 V, the tag loads 1 mA after release. VRECT falls by more than
       any allowed hysteresis, the LDO drops out with RST_N high, and the
       tag cycles through reset.
     - Serious
     - The LDO's dropout flag gates the release, and the release waits at
       least 2 us.
     - brownout bench (own row, VOUT at least 1.10 V while RST_N is high).
   * - 7
     - 2.0 V, light range at field-on. The coil ends swing 2.7 V across the
       bridge and 0.4 V past VRECT and VSS.
     - Serious
     - The limiter may shunt at the coil ends as well as at VRECT. The clamp
       bench prints the stress.
     - clamp bench (own rows: at most 1.95 V across a device, at most 0.3 V
       of forward bias).
   * - 8
     - 2.0 V applied as a step, shaped only by the coil network. VRECT rises
       at 9 to 14 V/us and a 10 ns limiter peaks at 1.99 to 2.04 V.
     - Serious
     - A fast path in the limiter.
     - clamp bench (own row with the field step).
   * - 9
     - VREF late or absent at field-on. Reset releases with VOUT low and the
       limiter is undefined.
     - Serious
     - A VREF-good detector that does not use VREF gates RST_N. The limiter
       has a coarse self-referenced path.
     - vref_late bench at 0.85 and 2.0 V (own rows).
   * - 10
     - POR release allowed at 1.41 V against a loaded VRECT near 1.22 V and a
       light no-load VRECT near 1.33 V.
     - Serious
     - Release centred at 1.31 V within 20 mV, hysteresis at 140 mV within
       10 mV, light no-load VRECT at least 1.36 V.
     - por bench (por_release, por_hysteresis); startup bench.
   * - 11
     - The whole run did not fit 30 minutes on 8 cores.
     - Serious
     - At most 90 s a carrier run and 10 s a short bench, slow POR ramps only
       near the thresholds, faults on short benches.
     - CI wall time, printed by the CI script.
   * - 12
     - The main-function rows at 0.85 V and 1 mA fail by finding 1.
     - Serious
     - The function rows run at 1.3 V per side. The regulation rows hold the
       ends of the field range. Start-up runs in the light range.
     - frontend bench (function_typical, function); startup bench.
   * - 13
     - Ripple estimated with the peak-charging formula (37 mV) against 80 to
       120 mV from the bridge analysis.
     - Minor
     - Budgets use the bridge analysis.
     - bridge characterisation note.
   * - 14
     - A latched bridge at 2.0 V can circulate 100 mA.
     - Minor
     - The doubler and its wiring are rated for 100 mA peak.
     - doubler sizing comments.
   * - 15
     - 1 nF of MIM at the low capacitance corner.
     - Minor
     - The storage array is 0.56 mm2 (1.12 nF nominal).
     - storage sizing comment.
   * - 16
     - RANGE driven before VOUT exists could back-power VOUT.
     - Minor
     - Benches drive RANGE from a buffer that follows VOUT.
     - every bench through the tag fragment.
   * - 17
     - The POR's mismatch samples never meet the loaded VRECT in one run.
     - Minor
     - The assert budget (at most 1.20 V against 1.22 V) carries it.
     - regulation bench at 0.85 V (own row, RST_N high throughout).

2. Cases of the second review
-----------------------------

The second review read the plan and the specification without simulating.
Each case was run on the shortest bench that shows it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 0.85 V, 1 mA, heavy range. If the LDO's dropout flag asserts reset,
       the tag resets, drops its load and loads again without end.
     - Serious
     - The dropout flag gates the release only. The LDO's dropout is held to
       40 mV at 1 mA with VRECT at 1.14 V, so the POR alone protects VOUT.
     - regulation bench (own row, RST_N stays high at 0.85 V); brownout
       bench.
   * - 2
     - A divided VRECT compared with 1.2 V cannot assert below 1.20 V.
     - Serious
     - The POR compares the divided VRECT against 0.6 of VREF, taken
       through a 20 Mohm divider that draws 60 nA of the IP's 0.1 uA from
       VREF. The divider's error is inside the measured spread.
     - por bench (por_release, por_hysteresis, 30 samples at each corner).
   * - 3
     - The limiter stability bench breaks a loop fed through 20 ohm, which
       leaves out the real loop through the tuned source, the bridge and the
       1 nF.
     - Serious
     - Not built as suggested. The limiter's fast path is a common-gate
       shunt with no inner node, and the clamp bench's field step shows 11
       to 15 mV of overshoot through the real loop. A tone-injection margin
       at the carrier in both ranges is on the pending list.
     - limiter_loop bench (the loop broken at 20 ohm); clamp bench
       (step_overshoot, printed, no row).
   * - 4
     - RANGE held high through reset latches the heavy bridge before
       release, and VRECT never reaches the release threshold.
     - Serious
     - SEL is forced low while RST_N is low, so the IP always releases from
       the light range.
     - startup bench with RANGE tied to VOUT (own row).

3. Review of the first cut and of the revised plan
--------------------------------------------------

The landed first cut was reviewed as netlists, waveforms and a clean CI run,
and the revised plan by arithmetic against the first cut's results. Rows 18
to 27 below are the findings that the design review numbers 13 to 22, in the
same order.

.. list-table:: Findings on the first cut and the revised plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - 0.85 V per side, heavy range, 1 mA, field to zero over 0.2 us. VRECT
       falls at about 1 V/us, VOUT follows it at the edge of dropout, and
       RST_N stays high until VOUT has fallen to 0.2 to 0.8 V.
     - Serious
     - A VOUT brown-out detector in the POR against a fraction of VREF near
       1.12 V, armed after release, asserts RST_N.
     - field_loss bench (own row field_loss); brownout bench.
   * - 19
     - The clamp bench's heavy-range points end inside reset and run in the
       light range.
     - Serious
     - The bench reaches the heavy range before its window, and a run that
       does not is an error.
     - clamp bench at heavy = 1 (clamp and its own rows).
   * - 20
     - Light-range efficiency had 2.8 points of margin at ff_hot on the
       schematic before the core was drawn.
     - Serious
     - The light PMOS pair at L 0.5 um raises its threshold and shortens
       the light range's latched interval where thresholds fall.
     - light bench on the extracted core (light_efficiency); core bench at
       70 uA (own row of the core's configuration); crossing runs in the
       light-range note.
   * - 21
     - rect_voltage of 1.40 V is out of reach for a latching bridge behind
       the bench's source.
     - Serious
     - None in the specification's circuit. The locked row carries
       out_of_reach with the three recorded attempts.
     - heavy bench on the extracted core (rect_voltage, printed unmet).
   * - 22
     - An averaged model with an ideal 1:2 ratio on the fundamental of a
       square wave puts about 8 points of efficiency error into its series
       resistance.
     - Minor
     - The model takes the per-side amplitude as that of the square wave.
     - model bench (model_agreement at every corner); the model's error at
       the transistor points of the sweeps (datasheet, section 7).
   * - 23
     - A VRECT-side assert cannot meet the field-loss case over the POR's
       window, whose lowest assert point is 1.162 to 1.168 V.
     - Serious
     - Reset also watches VOUT (row 18).
     - field_loss bench.
   * - 24
     - The brown-out miss at ss_cold (1.075 V) is the LDO on a falling
       supply with VRECT 110 mV above dropout, which no VRECT threshold
       sees.
     - Serious
     - The VOUT brown-out detector of row 18, and the LDO's 1 us load-ramp
       low point raised so that a legal step never reaches it.
     - brownout bench; regulation bench (step_low; own row reset_held at
       every amplitude and range of the regulation row).
   * - 25
     - Light-range efficiency has no room left in sizing: half, full and
       double light width gave 58.0, 57.8 and 55.7 % at ff_hot.
     - Serious
     - The floorplan's coil-end capacitance in the schematic before drawing,
       and the longer light PMOS pair of row 20.
     - light-range note (crossing runs); light bench on the extracted core.
   * - 26
     - The CI budget ignored the extracted core, about 344 fingers against
       20 schematic devices.
     - Serious
     - The heavy bench was timed on the extracted core first; the front end
       simulates a netlist in which Magic's parallel fingers are merged.
     - CI's printed wall time; layout note.
   * - 27
     - Part of the input returns as harmonics (1616 uW at the carrier, 98 uW
       back at the third harmonic at tt), so efficiency against the
       carrier's power alone is lower than the specification's figure.
     - Minor
     - The datasheet gives both figures.
     - heavy and light benches (efficiency_carrier_pct, carrier_power_uw,
       third_power_uw); datasheet, section 5.

4. Review of the drawn core and of the active heavy range
---------------------------------------------------------

The drawn core and the plan for an active heavy range were reviewed after the
core had landed. Rows 28 to 34 below are the findings that the design review
numbers 23 to 29, in the same order. The active heavy range did not land:
neither variant of its fourth rect_voltage attempt held at every corner (one
collapsed to 0.80 V at ss_cold, the other put the coil end 0.64 to 0.66 V
above VRECT at ss_cold and ff_hot), so the tree keeps the latched gating, and
the rows that only the active range would have brought are listed as not
built in signoff/pending.

.. list-table:: Findings on the drawn core and the active heavy range
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The heavy bench under 30 mismatch samples at tt on the extracted core
       gave no figure in 11 samples: the LDO's gate started undefined, the
       load ramp pulled VOUT to 1.07 V and the brown-out detector asserted
       reset.
     - Serious
     - The heavy, light and points testbenches share one body that starts
       settled, with the LDO's loop closed and the load present from t = 0,
       the bridge, POR and tag latches pinned, and an unsettled start an
       error.
     - heavy bench (own rows heavy_mismatch and heavy_mismatch_sigma, 30
       samples at tt, extracted core); benches note, section 12.
   * - 29
     - The POR's release is centred 2.8 mV above its lower limit over the
       row's 30 samples, and 100 samples at seed 4242 put one sample under
       it.
     - Serious
     - Open. Recentring needs the active range's headroom, which did not
       land; on the latched trough the falling threshold and the release
       cannot both keep their margins. The POR is unchanged.
     - ``make por_100`` (100 samples at seed 4242, outside CI), recorded
       in the POR note, section 5; pending row por_recentring.
   * - 30
     - A comparator that turns a heavy PMOS on at the crossing is late, and
       one that turns it off early fires again.
     - Serious
     - Built as attempt 4 of rect_voltage in two variants (turn-on from the
       opposite coil end, and from the PMOS's own comparator), with a latch
       that holds the PMOS off until the other side commutes. Neither held
       every corner; the tree keeps the latched gating.
     - rect_voltage attempt 4 and its files; rectifier note (failures of
       the active heavy range).
   * - 31
     - A non-latching bridge droops more on a load step, which the LDO's
       rejection near 1 MHz does not cover.
     - Serious
     - Not needed in the tree, whose bridge still latches. The regulation,
       step_low, step_high and reset_held rows were rerun at fs and -40 C.
     - regulation bench at every corner in the whole run; the crossing run
       at fs_cold in the crossings note, section 4.
   * - 32
     - The comparators' gate drive at no load passes the quiescent limit,
       and the quiescent bench, with no carrier, would not see it.
     - Serious
     - Estimated by arithmetic in attempt 4 (C times VRECT times the
       carrier: 23 uA a side at 1.2 pF, 80 uA at 4.2 pF), not simulated; no
       comparator is in the tree, so the row with the carrier on is not
       built.
     - rect_voltage attempt 4, section on gate drive; pending row
       active_range_rows.
   * - 33
     - A recentred POR still cannot carry the field-loss reset.
     - Serious
     - Attempt 4 of field_loss raised the VOUT detector's bias while SEL is
       high. Its response at 1 V/us was 14.0 to 15.6 ns, and field_loss rose
       by 24 to 28 mV but stayed unmet at tt and ff_hot, since the latched
       bridge makes VOUT fall at 2.5 to 2.8 V/us.
     - field_loss attempt 4 and its files; field_loss bench (row
       field_loss, printed unmet).
   * - 34
     - rect_voltage's out-of-reach record rests on the latch's bound, which
       a non-latching bridge removes.
     - Serious
     - The lock no longer carries out_of_reach, and the row is binding.
       Attempt 4 holds the analysis of the non-latching bridge (the bound of
       immediate commutation, and the one-way bridge against switch
       resistance) with the active range's figures.
     - heavy bench (rect_voltage, printed unmet); rect_voltage attempt 4.

5. Review of the fourth landing
-------------------------------

The landing after the active heavy range was reviewed with cases that no row
judged. Rows 35 to 40 below are the findings that the design review numbers
30 and 32 to 36, in the same order. Finding 31, the dropout flag under
mismatch, belongs with the LDO's line steps and is not taken up here.

.. list-table:: Findings on the fourth landing
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The limiter clamps only at field-on. From 0.85 V per side a field rise
       to 2.0 V per side with 1 us edges peaked VRECT at 2.11 to 2.41 V,
       because the amplifier had pulled hold up to VRECT.
     - Serious
     - Every pull-up of hold passes a diode of the fast device's type, so
       below the set point hold rests one Vsg under VRECT and the fast path
       idles at its onset. The same rise peaks at 1.83 to 1.87 V.
     - field_change_clamp at every corner in both ranges.
   * - 36
     - A ceiling on hold alone cannot meet the clamp from every level, since
       the fast path's open-loop span is 0.35 to 0.46 V.
     - Serious
     - The ceiling follows VRECT, so the span counts from the running level.
       From just below the set point (1.62 to 1.65 V) the rise still peaks
       at 1.98 to 2.01 V in the heavy range. The pull-down of hold above the
       set point is not built.
     - field_change_clamp; the case from near the set point is listed in
       signoff/pending (field_rise_near_set_point).
   * - 37
     - The LDO breaks the field change's VOUT bounds even with a clean VRECT.
     - Serious
     - Not mended here; the LDO's line-step issue takes it up.
     - field_change prints VOUT and RST_N (signoff/pending,
       field_change_vout).
   * - 38
     - A let-go that follows VRECT's mean fires on the carrier troughs and at
       field-on.
     - Serious
     - The let-go acts about 0.13 V below the set point at tt (0.16 V at
       ff_hot), after a filter node that takes at least 300 ns, and only
       after VRECT has come near the set point, for about 1.5 us (tt) once
       it has left it (row 41), so field-on keeps the hold floor. Its
       pull-up is held to a few tenths of a uA, so that a rise still outruns
       hold. In the field_change runs the shunts let go on VRECT's fall
       first (gate under 40 mV at 1.57 V in the light range, 1.37 V in the
       heavy range, tt).
     - field_change, clamp and limiter_carrier_margin.
   * - 39
     - limiter_leakage becomes a mismatch row with its budget spent.
     - Serious
     - Each part is budgeted in the limiter note, and the idle fast path is
       set by the ceiling diode's ratio rather than by the device's
       threshold.
     - limiter_leakage_mismatch, 30 samples at every corner.
   * - 40
     - The coil ends overstress the bridge while the limiter clamps: 2.76 V
       across them and a coil end 0.85 V above VRECT in the light range.
     - Serious
     - One coil shunt from coil end to coil end takes the coil current, the
       VRECT shunt is cut to 80 um, and the fast path's load is 5.7 kohm.
       Both excursions are within 0.24 V; 2.00 to 2.06 V stays across the
       coil ends, against 1.95 V, after three recorded attempts.
     - field_change_coil (missed, signoff/pending), field_change_over_rect
       and field_change_under_vss.

.. list-table:: Findings after the later landings
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - No-load rise after a clamp and a range change peaked 1.97 V.
     - Minor
     - Let-go memory cut from 20 us to 1.5 us.
     - field_change_noload_clamp at every corner.
   * - 42
     - No-load field step 6 us after a range change peaked 1.96 V.
     - Minor
     - A hold return pulls hold back to its resting level within a few us
       of a fall of VRECT.
     - range_step_noload_clamp at every corner.

6. Changes to the architecture
------------------------------

The fixes above changed the architecture in the places below. Each change
was checked by the runs named in its row, not by a separate review.

.. list-table:: Architecture changes
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - range_shift takes RST_N as a port
     - SEL is held low while RST_N is low, so the IP always starts and
       releases from the light range (second review, case 4).
   * - LDO dropout at most 40 mV at 1 mA with VRECT at 1.14 V
     - With the POR's lowest assert point at 1.14 V, VOUT stays at or above
       1.10 V while RST_N is high (second review, case 1).
   * - POR reference at 0.6 of VREF
     - An assert point below 1.20 V cannot be had against VREF itself
       (second review, case 2).
   * - VOUT brown-out detector in the POR, a fourth input of the release
       gate
     - It asserts reset on VOUT at 1.12 V (rows 18, 23 and 24). Before the
       first release it only holds the release back, where the architecture
       had it armed after release; the dropout flag already holds the
       release until VOUT is near VREF.
   * - Light PMOS pair of the doubler at L 0.5 um
     - It raises the light segment's threshold sum at the fast corners
       (rows 20 and 25).
   * - The front end simulates the drawn core with Magic's parallel fingers
       merged
     - One device a finger made the heavy bench about five times slower
       (row 26).
   * - The limiter's coil-end shunts to VSS become one coil shunt from coil
       end to coil end
     - Shunts to VSS sent the coil current through VSS and out of the low
       coil end, and the VRECT shunt's current lifted the high coil end above
       VRECT through the light segment (row 40).
   * - The limiter's hold node has a ceiling one fast-device Vsg under VRECT
       in place of being pulled up to VRECT
     - The fast path is armed at every level below the set point (rows 35 and
       36), and its idle current is a ratio of the ceiling diode's.

7. Status
---------

The state of every row is the results table of the README, from the whole
sign-off run named there (commit fcbbe0d, the doubler's rows on its extracted
core, the limiter and the other blocks from their schematics). In brief, for
rows 18 to 27: field_loss is missed at 1.0635 V (ff_hot) after four recorded
attempts; brownout, reset_held at every amplitude and range, clamp at heavy =
1, clamp_step_running and limiter_carrier_margin are met; light_efficiency is
met with its worst at ff_hot; rect_voltage is printed unmet and the locked
limits carry it as out of reach again; the model (row 22) meets
model_agreement at every corner, and the datasheet gives both efficiency
figures (row 27). For rows 28 to 34: heavy_mismatch is met in all 30 samples;
the POR is not recentred and its 100-sample run is recorded; the active heavy
range is withdrawn, and its attempt and analysis are recorded; the regulation
rows hold at fs and -40 C. For rows 35 to 40: field_change_clamp,
field_change_over_rect, field_change_under_vss and limiter_leakage_mismatch
are met at every corner in both ranges; field_change_coil is missed at
2.055 V after three recorded attempts; the rise from just below the set point
and the LDO's part of the field change are listed in signoff/pending. Row 41:
field_change_noload_clamp is met at every corner (at most 1.896 V). Row 42:
range_step_noload_clamp is met at every corner (at most 1.899 V). Rows 1
to 17 and the cases of section 2 keep the state given in the README's table;
case 3 of section 2 is covered by limiter_carrier_margin and
clamp_step_running.
