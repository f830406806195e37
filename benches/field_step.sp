field_step: field step from amp to 2.0 V per side while the limiter clamps
* ==============================================================================
* field_step.sp  Field step to 2.0 V from a clamping state, no load
* ==============================================================================

* Field-on at amp over 1 us, with RANGE following heavy from the start. Once
* the limiter clamps (and, in the heavy range, reset has released), the field
* steps to 2.0 V with a 1 ns rise, shaped only by the coil network. The peak
* of VRECT is taken from the step to the end of the run.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* The heavy range waits for reset release, which comes at about 12 us at
* ss_cold.
.param amp_step = 2.0
.param step_at  = {4u + 9.5u*heavy}
.param stop_at  = {step_at + 2u}

.csparam in_heavy = {heavy}
.csparam step_at  = {step_at}
.csparam stop_at  = {stop_at}

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u amp2={amp_step} tstep={step_at} tstep_rise=1n

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(LA) v(LB) v(RST_N) v(xtop.sel) i(v.xtop.vrect_meter) v(xtop.xlimiter.xshunt.coil_a)

.control
tran 0.5n $&stop_at 0 0.5n

* range held from 0.5 us before the step
let heavy_now = (v(RST_N) gt 0.6) * (v(xtop.sel) gt 0.5*v(VRECT))
let t_last_light = vecmax(time*(1 - heavy_now))
let t_first_heavy = vecmin(time + 1*(1 - heavy_now))
let t_held = step_at - 0.5u
let case_ok = 1
if in_heavy > 0.5
  if t_last_light > t_held
    echo "error: not in the heavy range from $&t_held s (last light sample at $&t_last_light s)"
    let case_ok = 0
  end
else
  if t_first_heavy < 1
    echo "error: left the light range at $&t_first_heavy s"
    let case_ok = 0
  end
end

* Clamping before the step: the doubler's output, less the other blocks' few
* uA, and the coil shunt's current, read across its 0.2 ohm drain strap.
let t_settled = step_at - 0.5u
let i_before = -1
let i_coil   = -1
let v_before = -1
let coil_abs = abs(v(LA) - v(xtop.xlimiter.xshunt.coil_a))/0.2
meas tran i_before avg i(v.xtop.vrect_meter) from=$&t_settled to=$&step_at
meas tran i_coil   avg coil_abs              from=$&t_settled to=$&step_at
meas tran v_before avg v(VRECT)              from=$&t_settled to=$&step_at
let clamp_ma = (i_before + i_coil)*1e3
if i_before < 0 | i_coil < 0 | i_before + i_coil < 0.2m
  echo "error: the limiter is not clamping before the step ($&clamp_ma mA out of the doubler and through the coil shunt)"
  let case_ok = 0
end

* peak after the step, settled level at the end
let t_late = stop_at - 0.5u
let vrect_max  = -1
let vrect_end  = -1
let vcoil_max  = -1
meas tran vrect_max max v(VRECT) from=$&step_at to=$&stop_at
meas tran vrect_end avg v(VRECT) from=$&t_late  to=$&stop_at
let vcoil = abs(v(LA) - v(LB))
meas tran vcoil_max max vcoil from=$&step_at to=$&stop_at
if vrect_max < 0 | vrect_end < 0 | vcoil_max < 0
  echo "error: a step figure was not measured"
else
  if case_ok > 0.5
    let step_rise = vrect_max - v_before
    echo "note: before the step VRECT $&v_before V with $&clamp_ma mA out of the doubler"
    echo "vrect_max = $&vrect_max"
    echo "vrect_end = $&vrect_end"
    echo "step_rise = $&step_rise"
    echo "vcoil_max = $&vcoil_max"
  end
end
.endc
.end
