# Bench failures and their fixes

## 1 Measures that find no crossing

The first startup deck took the last time VOUT fell through 1.24 V with a
`meas ... when` line. At tt and 0.85 V per side VOUT never exceeds 1.24 V, so
the measure failed, and the sign-off command voided the run because the
ready time rested on it (run `signoff sim signoff/gratwin.toml startup
--corner tt`, schematic). The decks now take such times from vector
expressions over the whole run, for example the last sample at which the IP
is not ready, so a case that does not occur gives a defined value. A `when`
measure is kept only where its failure is itself a failure of the circuit.

## 2 Brown-out from a cold start never releases

At 0.72 V per side the light range with no load gives about 1.25 V on VRECT,
under the POR's release point of about 1.31 V, so reset never released and
the tag never drew its load (run `signoff sim signoff/gratwin.toml brownout
--corner tt`, schematic). The case of the design review, a tag that loads
1 mA near the bottom of the field range, was therefore not reached. The bench
now releases at 0.85 V per side, lets the tag load, and then weakens the field
to 0.72 V, which is how a brown-out reaches a working tag. A run that never
releases is an error, not a pass.

## 3 Ideal load sink pulled VOUT below ground

In the first field-dip run the 1 mA load sink kept drawing its current as the
field collapsed, and VOUT went to -0.46 V (run `signoff sim
signoff/gratwin.toml field_dip --corner tt`, schematic). No tag core does
this. The load in the tag fragment now has 0.2 V of compliance, below which
its current falls linearly to zero. Above 0.2 V nothing changes.

## 4 Field dip deeper than the case

A dip to 0.3 V per side and then to 0.5 V per side took VOUT to 0.12 V, which
is a new start rather than the case of a dip that resets the tag while VOUT
stays above 0.6 V. The dip is now to 0.65 V per side for 2 us, which asserts
reset and leaves VOUT at 0.65 V (tt) and 0.64 V (ff_hot). At ss_cold VOUT
falls to 0.38 V, so there the case is harsher than the review's.

## 5 Quiescent current from a metastable bridge

With no field the bridge is a latch, and the operating point of the quiescent
bench found its symmetric state, both coil ends near 0.72 V, where all four
switches conduct. The run then left that state and the coil ends flipped
between the two latched states every few microseconds, so the current averaged
111 uA at tt with RANGE low against 20.3 uA with RANGE high (whole sign-off
run, `signoff run signoff/gratwin.toml`, quiescent bench, schematic). Started
latched (LA at 1.55 V, LB at 0), the same deck draws 20.3 uA with no flipping
over 40 us. The bench now starts latched, as the limiter leakage bench does.
The flipping from the symmetric start was not analysed further and no row
covers it.

## 6 Brown-out during the slow release at ss_cold

At ss_cold reset releases at about 15 us, later than the 14 us at which the
brown-out bench starts to weaken the field. The tag therefore ramps its 1 mA
in while VRECT falls at about 0.13 V/us, and VOUT dips to 1.075 V at 16.1 us
with RST_N high and VRECT still at 1.31 V (whole sign-off run, brownout bench,
ss_cold, schematic). The POR is not involved, since VRECT stays above its
assert point. The dip is the LDO's response to a load ramp on a falling
supply, where its rejection at 1 MHz is only 1 to 17 dB. The case is kept as
it is and listed as a miss. At tt and ff_hot the release comes first and the
row is met (1.121 V and 1.134 V).

## 7 Field dip before the first release

In the whole sign-off run the field-dip bench gave a recovery of 0.50 us at
ss_cold against 8.3 us at tt and ff_hot. At ss_cold the first release comes
at 14.9 us, after the dip of 12 to 14 us, so the tag had never been released
or loaded and the bench measured a late start instead of a recovery. The dip
now runs from 17 us to 19 us, the run lasts 20 us beyond it, and a run whose
first release comes after 15.5 us is an error. A run that never releases
again is an error too, since its length after the dip equals the row's limit.
The recovery is then 9.5, 10.6 and 8.4 us at tt, ss_cold and ff_hot (`signoff
sim signoff/gratwin.toml field_dip --corner tt,ss_cold,ff_hot`, schematic).

## 8 Clamp bench ended inside reset

The clamp bench's runs lasted 4 us, while reset releases at about 5 us
(ff_hot), 7 us (tt) and 12 us (ss_cold) from field-on at 2.0 V per side. The
IP holds the light range in reset, so the points at heavy = 1 ran in the light
range and no row judged the heavy range at 2.0 V per side. The bench now runs
14.5 us at heavy = 1, still from field-on. Reset must be released and SEL high
from 13 us onwards, and the settled mean is taken from 14 to 14.5 us. A run
that leaves the range it is meant to be in prints an error and no figure. At
heavy = 0 the runs keep their 4 us. In `signoff sim signoff/gratwin.toml clamp
--corner tt,ss_cold,ff_hot` (schematic) the heavy range was reached at 6.75 us
(tt), 12.03 us (ss_cold) and 5.13 us (ff_hot). The peak from field-on rises
at tt and ff_hot (1.767 V against 1.743 V at tt), because the change of range
while clamping disturbs VRECT. At ss_cold the peak from the first clamp stays
the larger.

## 9 Tones near carrier harmonics

The first tone set of the limiter_carrier bench put its tones as close as
3 bins (of carrier/30) to a carrier harmonic. At ss_cold in the heavy range at
2.0 V per side, the margin came out at 54.8 deg with 2 mV tones and at
48.5 deg with 1 mV tones (`signoff sim signoff/gratwin.toml limiter_carrier
--corner ss_cold`, schematic, and a work-folder copy of the deck with 1 mV).
A result that moves as the tone shrinks points to a disturbance that does not
scale with the tone. The harmonics of the VRECT ripple still drift slowly in
the window and leak into nearby bins. With seven tones, each at least 6 bins
from a carrier harmonic, the same two runs gave 62.6 and 60.7 deg, and the
tones around the crossover agreed within 5% in magnitude. The bench now has
nine such tones, from 2.7 to 160 MHz, so that the crossover near clamp onset
(4 MHz at ff_hot) and the one at 2.0 V per side (near 100 MHz) both fall
between two of them. It keeps 2 mV tones.

## 10 Phase unwrapped from a tone the loop swamps

The limiter_carrier testbench first unwrapped the loop phase upwards from
its lowest tone. At tt in the heavy range at 2.0 V per side the loop gain
there is about 30, the sense node keeps almost nothing of the tone, and that
tone's phase came out at 153 deg. The unwrap carried the error up the table,
and the run printed a phase margin of 420 deg (`signoff sim
signoff/gratwin.toml limiter_carrier --corner tt`, schematic). The phase is
now unwrapped downwards from the highest tone, taken as a lag of 0 to 360 deg,
and a phase lead at the crossover is an error. The same run then gave
59.97 deg.

## 11 Sweep points started below the clamp level

The first transistor points at 1.3 and 2.0 V per side started, as the heavy
testbench does, with VRECT at 1.40 V. The field then rose to its full
amplitude within 0.1 us while the limiter's hold node was released, VRECT
overshot (2.45 V at 2.0 V per side, tt, heavy range, 1 mA), reset asserted
and both 1 mA points printed no figure, while the no-load points had not
settled by the end of the run (drift of -87 and -60 mV a window). The run was
`signoff sim scripts/sweeps.toml points --corner tt --at amp=1.3,2.0 --at
heavy=1 --at iload=0,1m` at da9a7aa, extracted core. The points testbench now
starts at the clamp's set point (1.71 V) above 1.1 V per side, and a run whose
VRECT moves by more than 10 mV between its last two windows is an error. The
overshoot itself comes from a start that no field produces (a reader's field
rises over about 1 us, from zero), so it is listed and not judged by a row.

## 12 Efficiency testbenches started unsettled

The heavy, light and points testbenches held VRECT and VOUT with `.ic` in
the operating point and ramped the load in from 0.2 us. Holding VOUT opens
the LDO's loop, so the pass gate started wherever the solver left it. On the
extracted core with 30 mismatch samples at tt, 11 samples gave no figure,
because the load ramp pulled VOUT to 1.07 V at 0.36 us and the POR's VOUT
brown-out detector (1.12 V) asserted reset. The same start gave no figure at
fs and -40 C.

The three testbenches now share one body, benches/efficiency.inc, and set
only the load, the starting VRECT and the run length. The operating point
holds VRECT near its loaded level (1.24 V in the heavy range, 1.37 V in the
light range) and leaves VOUT free, so the LDO's loop is closed and the tag's
load is present from t = 0. A first try with only that change failed in two
ways. The bridge took its symmetric state with all four switches on, which
discharged VRECT by 0.2 V within 50 ns, and with VRECT inside the POR's
hysteresis band the solver either failed or found reset asserted. Four
latches are therefore pinned by `.ic` in the state that the run measures, as
listed in the following table.

| Latch | Pinned node | Found without the pin |
|---|---|---|
| Bridge | LB at VRECT, LA at 0 | symmetric state, crowbar current |
| POR comparator | comp_b at 0 | reset asserted, or no operating point |
| POR release delay | timer at VRECT | no operating point |
| Tag release timer | arm at 2 V | no operating point in sample 10 at tt, then a transient start |

A run without an operating point falls back to a transient start and finds
VRECT near 0.53 V. Such a start, and any other unsettled one, is now an
error with no figure: RST_N below VOUT/2 or SEL out of the requested range
at any time, VOUT outside 1.2 V +/- 40 mV after 0.25 us, or VRECT moving by
more than 10 mV between the last two windows of 20 periods. Until the tuned
coil has built up its current, at about 0.2 us, the storage carries the
load alone, and VOUT dips to vout_start_min, which the testbench prints.
LB starts high because the first half-cycle of the field then flips the
bridge with the least disturbance. With LA high the dip reached 1.118 V at
tt. An envelope rise of 0.1 us gave a shallower dip than 50 ns or 0.2 us.

With `signoff sim signoff/gratwin.toml heavy --corner tt --at amp=0.85 --at
heavy=1 --samples 30 -j 2` (extracted core, worktree state of the commit
that added this section) every sample gave a figure. Efficiency was 83.594
to 83.730 % (sigma 0.037 points), VRECT 1.2322 to 1.2327 V and
vout_start_min 1.128 to 1.146 V, with RST_N high throughout. The figures at
the corners are those of the heavy, light and points rows in the whole run
that the README names.

## 13 Carrier testbench on a copy of the top cell

benches/limiter_carrier.sp carried its own copy of the top cell, with the
limiter placed as its two halves so that the injection source could sit in
the sense half's supply. The copy had to be kept equal to
circuits/gratwin.spice by hand. The limiter now feeds its sense half through
a 0 V source of its own (vsense_supply, net sense_supply), and the testbench
places the top cell itself and gives that source the tones as a
piecewise-linear waveform, written in the control section at one point
every inject_step.

The new testbench first used a point a nanosecond. In the whole run of
`.ci/run` on 8cf42ea its worst figures were 55.52 deg (ss_cold, light range)
and 55.56 deg (ss_cold, heavy range), where the earlier copy had given
48.95 deg at ss_cold in the heavy range in the whole run on 10ac82b. Both
injections were then run at ss_cold in the heavy range on the circuits of
8cf42ea (work copies in build/scratch, `signoff sim` with one corner,
extracted core):

| Injection | Time step | Phase margin (deg) | Run time (s) |
|---|---|---|---|
| Behavioural source, earlier copy of the top cell | 0.5 ns | 50.52 | 81 |
| Behavioural source, earlier copy of the top cell | 0.125 ns | 54.60 | 190 |
| Piecewise-linear source, earlier copy of the top cell | 0.25 ns | 54.68 | 406 |
| Piecewise-linear source, top cell | 1 ns | 55.56 | 126 |
| Piecewise-linear source, top cell | 0.25 ns | 54.63 | 371 |
| Piecewise-linear source, top cell | 0.1 ns | 54.64 | 881 |

The figure converges to 54.6 deg. The behavioural source at the 0.5 ns step
of the earlier copy read 4.1 deg low, and its operating point carried 35 uA
more at the onset point, so the earlier figures were pessimistic. Each point
of a piecewise-linear source is a breakpoint, after which the solver takes a
first-order step, and at 1 ns these steps read 0.9 deg high. The testbench
now places a point every 0.25 ns, within 0.01 deg of the 0.1 ns figure, at
about three times the run time.

## 14 Settled-start check against a run in dropout

The first settled start of section 12 held VOUT within 40 mV of VREF after
0.25 us. In the whole run of `.ci/run` on a fresh clone of commit 7623d5e,
the model fault (the top cell's LB wire load at 22 pF, tests/faults) left
the heavy testbench's copy in the model bench at ff_hot with VOUT at
1.155 to 1.196 V, a steady run at the edge of the LDO's dropout, and the
check turned it into an error. The model bench then gave no value at ff_hot,
and signoff reported that the fault did not turn model_agreement from pass
to fail. A run in dropout is settled, and its efficiency is a figure. The
check now holds VOUT after 0.25 us within 40 mV of its own mean over the
last window, and that mean within 10 mV of the window before, as for VRECT.
The start that section 12 mended, VOUT pulled to 1.07 V by the load ramp,
is still an error under both this check and the reset check.

## 15 Field change from a settled start

The field_change testbench starts as the efficiency testbenches do, and that start is one file, benches/settled.inc, which heavy, light, points and field_change include. It holds VRECT at its loaded level with the LDO's loop closed and the load present, and pins the bridge, the POR's comparator and release delay and the tag's release timer. The tag follows reset (follow = 1), so it drops its load and RANGE once reset asserts. The start is checked over the 15 carrier periods before the rise against the 15 before them: reset released, SEL in its range, VOUT within 40 mV of its own mean and moving by at most 10 mV, and VRECT moving by at most 10 mV. A start that fails any of these prints an error and no figure.

The first cut checked 20-period windows before a rise at 2 us, so the earlier window began before t = 0 and read a mean of nothing (`signoff sim signoff/gratwin.toml field_change --corner ff_hot --at amp=0.85 --at heavy=0`, schematic limiter). The windows are now 15 periods, the testbench errors if they begin before 0.25 us, and the light range, whose VRECT settles over several microseconds from its start at 1.33 V, rises at 6 us in place of 2.5 us. At ff_hot its VRECT still moved 13 mV in 15 periods with the rise at 4 us.

The clamped window is the last 10 carrier periods before the fall, and the clamp counts as settled when VRECT's mean moves by at most 10 mV against the 10 periods before. The testbench writes VRECT, VOUT, RST_N and the voltage across the coil ends into its run folder for the datasheet's plot.

## 16 Clamping seen at the doubler's output

The carrier and field-step testbenches took at least 0.2 mA out of the doubler as their sign that the limiter clamps. With the coil shunt from coil end to coil end, the coil current is taken before it reaches the bridge, and at 1.3 V per side the doubler delivered 0.14 to 0.19 mA while the shunts carried about 4 mA, so both testbenches refused runs in which the limiter did clamp (`signoff sim signoff/gratwin.toml field_step --corner ss_cold --at amp=1.3 --at heavy=0,1`, schematic). Both now add the coil shunt's current, the mean of its magnitude across the shunt's 0.2 ohm drain strap, to the doubler's output.

The light range's carrier loop then crossed over near 1.2 MHz at 1.3 V per side, below the lowest of the nine tones (2.71 MHz), and the testbench found no crossover. Two tones at 2 and 3 bins of carrier/30 were added below it. They lie 2 and 3 bins from the carrier's DC, so the drift of VRECT in the window leaks into them, and with the window at 4 us, where VRECT was still climbing to the set point, they showed a phase lead of 33 deg at ff_hot. The light range's onset window now starts at 6 us, once the clamp has settled.

## 17 No-load field rise after a range change

The field_change_noload testbench runs the whole front end with no load on VOUT from field-on at 0.85 V per side (1 us ramp, light range). The field rises to 2.0 V per side at 20 us over 1 us, holds 4 us and falls back over 1 us. RANGE goes high at 29 us from an inverter powered from VOUT, and the field rises again at 32 us and holds to the end of the run at 35.5 us. The row field_change_noload_clamp judges VRECT's peak over the second rise. Between 30 us and the rise, reset must stay released and SEL high, and VRECT's mean over the last 15 carrier periods before the rise must move by at most 10 mV from the 15 before; otherwise the testbench prints an error and no figure. The time step is at most 0.25 ns.

The first cut required the clamp to settle within 10 mV over the last 10 carrier periods of the run, so that the peak lay inside it. With the field held, the amplifier brings the clamp from the fast path's level down to its set point over several microseconds, and at tt VRECT still fell by 58 mV over those periods (`signoff sim signoff/gratwin.toml field_change_noload --corner tt`, schematic limiter, on 69ab145 with the testbench). Since VRECT only falls once the peak has passed, the testbench now errors only when VRECT's mean rises by more than 10 mV over the last 10 periods.

## 18 No-load field step after a range change

The range_step_noload testbench runs the whole front end with no load on VOUT from field-on at 0.85 V per side (1 us ramp, light range). RANGE goes high at 20 us from an inverter powered from VOUT, and VRECT falls from about 1.44 to 1.30 V. At 26 us the field steps to 2.0 V per side in 1 ns, as in the clamp testbench's step, and holds to the end of the run at 30 us. The row range_step_noload_clamp judges VRECT's peak over the step. The checks of the start and the end are those of section 17: reset released and SEL high from 21 us to the step, VRECT's mean over the last 15 carrier periods before the step within 10 mV of the 15 before, and no rise of more than 10 mV over the last 10 periods. Otherwise the testbench prints an error and no figure. The time step is at most 0.25 ns.

The step is 1 ns, because after a 1 us edge the amplifier has time to pull hold down once VRECT passes the set point, while after a step the peak comes about 0.23 us later, before the amplifier acts. field_change_noload, with 1 us edges, met its row while this case missed (limiter note, section 2).
