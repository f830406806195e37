field_change: field rise from amp to 2.0 V per side and back, 1 us edges, from a settled start
* ==============================================================================
* field_change.sp  Field change while running: rise to 2.0 V, hold, fall back
* ==============================================================================

* The start is that of the efficiency testbenches: settled at amp with the
* range's load present. At t_rise the field rises to 2.0 V per side over
* 1 us, holds until the clamp has settled, and falls back to amp over 1 us
* from t_fall. The tag drops its load and RANGE when reset asserts.
* Heavy range at 1 mA, light range at 50 uA. The light range's high output
* resistance settles VRECT more slowly, so its rise comes later.

.param iload  = {heavy > 0.5 ? 1m : 50u}
.param vstart = {heavy > 0.5 ? 1.24 : 1.33}
.param amp2   = 2.0
.param tstep  = {heavy > 0.5 ? 2.5u : 6u}
.param tback  = {tstep + 5u}
.param follow = 1
.param tstop  = {tback + 2.5u}

.include benches/settled.inc

.csparam in_heavy = {heavy}
.csparam t_rise   = {tstep}
.csparam t_fall   = {tback}
.csparam t_built  = 0.25u

.save v(VRECT) v(LA) v(LB) v(RST_N) v(VOUT) v(xtop.sel)
.tran 0.2n {tstop} 0 0.2n

.control
run

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* Before the rise: reset released, SEL in the range asked for, and from
* t_built VOUT within 40 mV of its own mean over the last 15 carrier periods
* before the rise, which moves by at most 10 mV from the 15 before; VRECT
* drifting by at most 10 mV over the same windows.
let period  = 1/13.56e6
let t_pre1  = t_rise - 15*period
let t_pre0  = t_pre1 - 15*period
let vrect_pre   = -1
let vrect_pre0  = -1
let vout_pre    = -1
let vout_pre0   = -1
meas tran vrect_pre  avg v(VRECT) from=$&t_pre1 to=$&t_rise
meas tran vrect_pre0 avg v(VRECT) from=$&t_pre0 to=$&t_pre1
meas tran vout_pre   avg v(VOUT)  from=$&t_pre1 to=$&t_rise
meas tran vout_pre0  avg v(VOUT)  from=$&t_pre0 to=$&t_pre1

let before    = (time ge t_built) * (time le t_rise)
let vout_low  = vecmin(v(VOUT) + 10*(1 - before))
let vout_high = vecmax(v(VOUT) - 10*(1 - before))
let pre       = time le t_rise
let rst_low   = vecmin(v(RST_N) - 0.5*v(VOUT) + 10*(1 - pre))
let sel_low   = vecmin(v(xtop.sel) - 0.5*v(VRECT) + 10*(1 - pre))
let sel_high  = vecmax(v(xtop.sel) - 0.5*v(VRECT) - 10*(1 - pre))

if t_pre0 < t_built
  echo "error: the windows before the rise start before t_built"
end
let measured = 0
if t_pre0 >= t_built & vrect_pre > 0 & vrect_pre0 > 0 & vout_pre > 0 & vout_pre0 > 0
  let measured = 1
end
let settled = 1
if measured & (vout_low < vout_pre - 0.04 | vout_high > vout_pre + 0.04)
  echo "error: VOUT left its settled $&vout_pre V +/- 40 mV ($&vout_low to $&vout_high V) before the rise, the start was not settled"
  let settled = 0
end
let vout_drift_mv = 1e3*(vout_pre - vout_pre0)
if measured & abs(vout_drift_mv) > 10
  echo "error: VOUT not settled before the rise, it moved by $&vout_drift_mv mV over 15 periods"
  let settled = 0
end
let vrect_drift_mv = 1e3*(vrect_pre - vrect_pre0)
if measured & abs(vrect_drift_mv) > 10
  echo "error: VRECT not settled before the rise, it moved by $&vrect_drift_mv mV over 15 periods"
  let settled = 0
end
if rst_low < 0
  echo "error: reset asserted before the rise"
  let settled = 0
end
if in_heavy > 0.5 & sel_low < 0
  echo "error: SEL left the heavy range before the rise"
  let settled = 0
end
if in_heavy < 0.5 & sel_high > 0
  echo "error: SEL left the light range before the rise"
  let settled = 0
end

* ------------------------------------------------------------------------------
* Clamped window at 2.0 V per side
* ------------------------------------------------------------------------------
* The last 10 carrier periods before the fall, after the 10 before them. The
* clamp counts as settled when VRECT's mean moves by at most 10 mV between
* the two.
let t_win1 = t_fall - 10*period
let t_win0 = t_win1 - 10*period
let vrect_win  = -1
let vrect_win0 = -1
meas tran vrect_win  avg v(VRECT) from=$&t_win1 to=$&t_fall
meas tran vrect_win0 avg v(VRECT) from=$&t_win0 to=$&t_win1
let vcoil = abs(v(LA) - v(LB))
let over_a  = v(LA) - v(VRECT)
let over_b  = v(LB) - v(VRECT)
let over_ab = (over_a + over_b + abs(over_a - over_b))/2
let under_ab = (-v(LA) - v(LB) + abs(v(LA) - v(LB)))/2
let vcoil_max     = -1
let over_rect_max = -9
let under_vss_max = -9
meas tran vcoil_max     max vcoil    from=$&t_win1 to=$&t_fall
meas tran over_rect_max max over_ab  from=$&t_win1 to=$&t_fall
meas tran under_vss_max max under_ab from=$&t_win1 to=$&t_fall
if vrect_win < 0 | vrect_win0 < 0 | vcoil_max < 0 | over_rect_max < -8 | under_vss_max < -8
  echo "error: a figure of the clamped window was not measured"
  let measured = 0
end
let clamp_drift_mv = 1e3*(vrect_win - vrect_win0)
if measured & abs(clamp_drift_mv) > 10
  echo "error: the clamp had not settled before the fall, VRECT moved by $&clamp_drift_mv mV over 10 periods"
  let settled = 0
end

* ------------------------------------------------------------------------------
* Whole change: rise, hold and fall
* ------------------------------------------------------------------------------
let t_end = time[length(time)-1]
let vrect_max = -1
let vout_min  = -1
let vout_max  = -1
let rst_n_min = -1
meas tran vrect_max max v(VRECT) from=$&t_rise to=$&t_end
meas tran vout_min  min v(VOUT)  from=$&t_rise to=$&t_end
meas tran vout_max  max v(VOUT)  from=$&t_rise to=$&t_end
meas tran rst_n_min min v(RST_N) from=$&t_rise to=$&t_end
if vrect_max < 0 | vout_min < 0 | vout_max < 0 | rst_n_min < -0.5
  echo "error: a figure of the change was not measured"
  let measured = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if measured & settled
  echo "note: settled at $&vrect_pre V before the rise, clamped at $&vrect_win V"
  echo "vrect_max = $&vrect_max"
  echo "vrect_clamped = $&vrect_win"
  echo "vcoil_max = $&vcoil_max"
  echo "over_rect_max = $&over_rect_max"
  echo "under_vss_max = $&under_vss_max"
  echo "vout_min = $&vout_min"
  echo "vout_max = $&vout_max"
  echo "rst_n_min = $&rst_n_min"
end
if measured < 0.5
  echo "error: a measure failed, so no figure is printed"
end

* waveform into the run folder for the datasheet's plot, one time column
set wr_singlescale
set wr_vecnames
option numdgt=6
let vcoil_wave = v(LA) - v(LB)
wrdata field_change_wave.txt v(VRECT) v(VOUT) v(RST_N) vcoil_wave
.endc
.end
