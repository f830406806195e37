* ==============================================================================
* efficiency.inc  Efficiency testbench body with a settled start
* ==============================================================================

* The including deck sets iload, vstart and tstop, and signoff sets amp and
* heavy. The field holds at amp and the tag's load stays on throughout.

.param amp2   = -1
.param tstep  = 1
.param tback  = 1
.param follow = 0

.include benches/settled.inc

.csparam in_heavy  = {heavy}
.csparam t_built   = 0.25u

.save v(VRECT) v(LA) v(LB) i(vin_a) i(v.xtop.vrect_meter) v(rev) v(RST_N) v(VOUT) v(xtop.sel)
.tran 0.2n {tstop} 0 0.2n

.control
run

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* last 20 carrier periods, and the 20 before them for drift
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period

let vrect_mean  = -1
let vrect_early = -1
let vout_mean   = -1
let vout_early  = -1
let irect_mean  = -1
let pin         = -1
let qrev        = -1
meas tran vrect_mean  avg v(VRECT)              from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)              from=$&t_early to=$&t_start
meas tran vout_mean   avg v(VOUT)               from=$&t_start to=$&t_end
meas tran vout_early  avg v(VOUT)               from=$&t_early to=$&t_start
meas tran irect_mean  avg i(v.xtop.vrect_meter) from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst              from=$&t_start to=$&t_end
meas tran qrev        integ v(rev)              from=$&t_start to=$&t_end

* ------------------------------------------------------------------------------
* Carrier and third harmonic
* ------------------------------------------------------------------------------
* Fourier coefficients of the terminal voltage and current over the same
* window. Part of the input returns to the source as harmonics, so the
* carrier alone delivers more than the total real power.
let omega  = 2*pi/period
let v_diff = v(LA) - v(LB)
let c1_v = v_diff*cos(omega*time)
let s1_v = v_diff*sin(omega*time)
let c1_i = i(vin_a)*cos(omega*time)
let s1_i = i(vin_a)*sin(omega*time)
let c3_v = v_diff*cos(3*omega*time)
let s3_v = v_diff*sin(3*omega*time)
let c3_i = i(vin_a)*cos(3*omega*time)
let s3_i = i(vin_a)*sin(3*omega*time)
let a1_v = 0
let b1_v = 0
let a1_i = 0
let b1_i = 0
let a3_v = 0
let b3_v = 0
let a3_i = 0
let b3_i = 0
meas tran a1_v integ c1_v from=$&t_start to=$&t_end
meas tran b1_v integ s1_v from=$&t_start to=$&t_end
meas tran a1_i integ c1_i from=$&t_start to=$&t_end
meas tran b1_i integ s1_i from=$&t_start to=$&t_end
meas tran a3_v integ c3_v from=$&t_start to=$&t_end
meas tran b3_v integ s3_v from=$&t_start to=$&t_end
meas tran a3_i integ c3_i from=$&t_start to=$&t_end
meas tran b3_i integ s3_i from=$&t_start to=$&t_end
let window    = t_end - t_start
let p_carrier = 0.5*(2/window)^2*(a1_v*a1_i + b1_v*b1_i)
let p_third   = 0.5*(2/window)^2*(a3_v*a3_i + b3_v*b3_i)

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* From t = 0, reset released and SEL at the range asked for, and from
* t_built, once the tuned coil has built up its current, VOUT within 40 mV of
* its own mean over the last window, which moves by at most 10 mV from the
* window before. A reset forces the light range, and a VOUT that swings or
* drifts means that the LDO's loop was not settled. VOUT is held to its own
* settled level and not to VREF, so a run in the LDO's dropout still gives
* its figure. The lowest VOUT before t_built is printed, since the storage
* alone carries the load until then.
let built     = time ge t_built
let vout_low  = vecmin(v(VOUT) + 10*(1 - built))
let vout_high = vecmax(v(VOUT) - 10*(1 - built))
let vout_start_min = vecmin(v(VOUT) + 10*built)
let rst_low   = vecmin(v(RST_N) - 0.5*v(VOUT))
let sel_low   = vecmin(v(xtop.sel) - 0.5*v(VRECT))
let sel_high  = vecmax(v(xtop.sel) - 0.5*v(VRECT))
let rst_min   = vecmin(v(RST_N))
echo "note: VOUT from $&vout_low to $&vout_high V from $&t_built s, lowest $&vout_start_min V before"

let measured = 0
if vrect_mean > 0 & vrect_early > 0 & vout_mean > 0 & vout_early > 0 & irect_mean > 0 & pin > 0 & qrev >= 0 & p_carrier > 0
  let measured = 1
end
let settled = 1
if measured & (vout_low < vout_mean - 0.04 | vout_high > vout_mean + 0.04)
  echo "error: VOUT left its settled $&vout_mean V +/- 40 mV ($&vout_low to $&vout_high V) after $&t_built s, the start was not settled"
  let settled = 0
end
let vout_drift_mv = 1e3*(vout_mean - vout_early)
if measured & abs(vout_drift_mv) > 10
  echo "error: VOUT not settled, it moved by $&vout_drift_mv mV over 20 periods"
  let settled = 0
end
if rst_low < 0
  echo "error: reset asserted during the run, RST_N fell to $&rst_min V"
  let settled = 0
end
if in_heavy > 0.5 & sel_low < 0
  echo "error: SEL left the heavy range during the run"
  let settled = 0
end
if in_heavy < 0.5 & sel_high > 0
  echo "error: SEL left the light range during the run"
  let settled = 0
end
let drift_mv = 1e3*(vrect_mean - vrect_early)
if measured & abs(drift_mv) > 10
  echo "error: VRECT not settled, it moved by $&drift_mv mV over 20 periods"
  let settled = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if measured & settled
  let efficiency_pct         = 100*vrect_mean*irect_mean/pin
  let efficiency_carrier_pct = 100*vrect_mean*irect_mean/p_carrier
  let carrier_power_uw       = 1e6*p_carrier
  let third_power_uw         = 1e6*p_third
  let reverse_charge_pc      = 1e12*qrev/20
  let irect_ma               = 1e3*irect_mean
  echo "efficiency_pct = $&efficiency_pct"
  echo "efficiency_carrier_pct = $&efficiency_carrier_pct"
  echo "carrier_power_uw = $&carrier_power_uw"
  echo "third_power_uw = $&third_power_uw"
  echo "vrect = $&vrect_mean"
  echo "vout = $&vout_mean"
  echo "reverse_charge_pc = $&reverse_charge_pc"
  echo "drift_mv = $&drift_mv"
  echo "irect_ma = $&irect_ma"
  echo "rst_min = $&rst_min"
  echo "vout_start_min = $&vout_start_min"
end
if measured < 0.5
  echo "error: a measure failed, so no figure is printed"
end
.endc
