clamp: field at amp with a 1 us ramp and with a 1 ns step, no load
* ==============================================================================
* clamp.sp  Limiter clamp from field-on, ramp and step
* ==============================================================================

* The first run ramps the field over 1 us, as a reader does. The second applies
* it with a 1 ns rise, shaped only by the coil network. Both start from zero.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

.param field_rise = 1u

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise={field_rise}

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(LA) v(LB)
.tran 0.5n 4u 0 0.5n

.control
run

* ramp: peak from field-on, settled mean, coil-end stress
let vrect_max     = -1
let vrect_mean    = -1
let vcoil_max     = -1
let over_rect_max = -9
let under_vss_max = -9
meas tran vrect_max  max v(VRECT)
meas tran vrect_mean avg v(VRECT) from=3.5u to=4u
let vcoil = abs(v(LA) - v(LB))
meas tran vcoil_max max vcoil
let over_a = v(LA) - v(VRECT)
let over_b = v(LB) - v(VRECT)
let over_ab = (over_a + over_b + abs(over_a - over_b))/2
meas tran over_rect_max max over_ab
let under_ab = (-v(LA) - v(LB) + abs(v(LA) - v(LB)))/2
meas tran under_vss_max max under_ab
if vrect_max < 0 | vrect_mean < 0 | vcoil_max < 0 | over_rect_max < -8 | under_vss_max < -8
  echo "error: a ramp figure was not measured"
else
  echo "vrect_max = $&vrect_max"
  echo "vrect_mean = $&vrect_mean"
  echo "vcoil_max = $&vcoil_max"
  echo "over_rect_max = $&over_rect_max"
  echo "under_vss_max = $&under_vss_max"
end

* step: peak and overshoot over the settled level
alterparam field_rise = 1n
reset
run
let step_vrect_max  = -1
let step_vrect_mean = -1
meas tran step_vrect_max  max v(VRECT)
meas tran step_vrect_mean avg v(VRECT) from=3.5u to=4u
if step_vrect_max < 0 | step_vrect_mean < 0
  echo "error: a step figure was not measured"
else
  let step_overshoot = step_vrect_max - step_vrect_mean
  echo "step_vrect_max = $&step_vrect_max"
  echo "step_overshoot = $&step_overshoot"
end
.endc
.end
