range_step_noload: no-load field step to 2.0 V per side a few microseconds after a change to the heavy range
* ==============================================================================
* range_step_noload.sp  No-load field step soon after a range change
* ==============================================================================

* No load on VOUT at any time. The run starts from zero, with the field off.
*   0 us     field-on at amp per side over 1 us, light range
*   20 us    RANGE high, from an inverter on VOUT
*   26 us    step to 2.0 V per side in 1 ns, held to the end of the run
* The figure is VRECT's peak over the step. The fall of VRECT at the range
* change comes 6 us before it, so the limiter starts from the state that the
* fall leaves and not from a settled field-on.

.include circuits/gratwin.spice
.include benches/field.inc

.param t_range  = 20u
.param t_step   = 26u
.param t_stop   = 30u

.csparam t_range_s = {t_range}
.csparam t_step_s  = {t_step}

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u amp2=2.0 tstep={t_step} tback=1 tstep_rise=1n

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin

* RANGE from an inverter powered from VOUT; its input falls at t_range
brange_in range_in 0 v = 'v(VOUT)*(1 - min(max((time - t_range)/10n, 0), 1))'
xrange    range_in 0 0 VOUT VOUT RANGE sky130_fd_sc_hd__inv_1
crst      RST_N 0 10f  $ reset input of the tag, estimated

.save v(VRECT) v(LA) v(LB) v(RST_N) v(VOUT) v(RANGE) v(xtop.sel)
.tran 0.25n {t_stop} 0 0.25n

.control
run

* ------------------------------------------------------------------------------
* State before the step
* ------------------------------------------------------------------------------
* From 1 us after the range change to the step: reset released, SEL high.
* Over the last 15 carrier periods before the step VRECT's mean moves by at
* most 10 mV from the 15 before.
let period = 1/13.56e6
let t_pre1 = t_step_s - 15*period
let t_pre0 = t_pre1 - 15*period
let vrect_pre  = -1
let vrect_pre0 = -1
meas tran vrect_pre  avg v(VRECT) from=$&t_pre1 to=$&t_step_s
meas tran vrect_pre0 avg v(VRECT) from=$&t_pre0 to=$&t_pre1
let in_heavy_win = (time ge t_range_s + 1u) * (time le t_step_s)
let rst_low  = vecmin(v(RST_N) - 0.5*v(VOUT) + 10*(1 - in_heavy_win))
let sel_low  = vecmin(v(xtop.sel) - 0.5*v(VRECT) + 10*(1 - in_heavy_win))
let measured = 0
if vrect_pre > 0 & vrect_pre0 > 0
  let measured = 1
end
let settled = 1
let vrect_drift_mv = 1e3*(vrect_pre - vrect_pre0)
if measured & abs(vrect_drift_mv) > 10
  echo "error: VRECT not settled before the step, it moved by $&vrect_drift_mv mV over 15 periods"
  let settled = 0
end
if rst_low < 0
  echo "error: reset asserted between the range change and the step"
  let settled = 0
end
if sel_low < 0
  echo "error: SEL not in the heavy range between the range change and the step"
  let settled = 0
end

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
* The peak counts as inside the run when VRECT's mean over the last 10
* periods has risen by at most 10 mV from the 10 before, since with the field
* held the amplifier then only brings the clamp down to its set point.
let t_end  = time[length(time)-1]
let t_win1 = t_end - 10*period
let t_win0 = t_win1 - 10*period
let vrect_win  = -1
let vrect_win0 = -1
let vrect_max  = -1
meas tran vrect_win  avg v(VRECT) from=$&t_win1 to=$&t_end
meas tran vrect_win0 avg v(VRECT) from=$&t_win0 to=$&t_win1
meas tran vrect_max  max v(VRECT) from=$&t_step_s to=$&t_end
if vrect_win < 0 | vrect_win0 < 0 | vrect_max < 0
  echo "error: a figure of the step was not measured"
  let measured = 0
end
let clamp_drift_mv = 1e3*(vrect_win - vrect_win0)
if measured & clamp_drift_mv > 10
  echo "error: VRECT still rising at the end of the run, by $&clamp_drift_mv mV over 10 periods"
  let settled = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if measured & settled
  echo "note: VRECT at $&vrect_pre V before the step, clamped at $&vrect_win V"
  echo "vrect_max = $&vrect_max"
  echo "vrect_pre = $&vrect_pre"
end
if measured < 0.5
  echo "error: a measure failed, so no figure is printed"
end
.endc
.end
