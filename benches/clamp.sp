clamp: field at amp with a 1 us ramp and with a 1 ns step, no load
* ==============================================================================
* clamp.sp  Limiter clamp from field-on, ramp and step
* ==============================================================================

* The first run ramps the field over 1 us, as a reader does. The second applies
* it with a 1 ns rise, shaped only by the coil network. Both start from zero.
* RANGE follows heavy from the start, and the IP holds the light range until
* reset releases, so a heavy-range run lasts until the range has been held for
* 1 us before the settled window.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

.param    field_rise = 1u
.csparam  in_heavy   = {heavy}

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise={field_rise}

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(LA) v(LB) v(RST_N) v(xtop.sel)

.control

* run length and settled window
if in_heavy > 0.5
  set t_stop = 14.5u
  set t_from = 14u
  set t_held = 13u
else
  set t_stop = 4u
  set t_from = 3.5u
  set t_held = 0
end

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
tran 0.5n $t_stop 0 0.5n

* The range counts as reached only while reset is released and SEL is high.
let heavy_now = (v(RST_N) gt 0.6) * (v(xtop.sel) gt 0.5*v(VRECT))
let t_last_light = vecmax(time*(1 - heavy_now))
let t_first_heavy = vecmin(time + 1*(1 - heavy_now))
let ramp_ok = 1
if in_heavy > 0.5
  if t_last_light > $t_held
    echo "error: ramp run not in the heavy range from $t_held s (last light sample at $&t_last_light s)"
    let ramp_ok = 0
  end
else
  if t_first_heavy < 1
    echo "error: ramp run left the light range at $&t_first_heavy s"
    let ramp_ok = 0
  end
end

* peak from field-on, settled mean, coil-end stress
let vrect_max     = -1
let vrect_mean    = -1
let vcoil_max     = -1
let over_rect_max = -9
let under_vss_max = -9
meas tran vrect_max  max v(VRECT)
meas tran vrect_mean avg v(VRECT) from=$t_from to=$t_stop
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
  if ramp_ok > 0.5
    if in_heavy > 0.5
      let release_us = t_first_heavy*1e6
      echo "note: ramp run in the heavy range from $&release_us us"
    end
    echo "vrect_max = $&vrect_max"
    echo "vrect_mean = $&vrect_mean"
    echo "vcoil_max = $&vcoil_max"
    echo "over_rect_max = $&over_rect_max"
    echo "under_vss_max = $&under_vss_max"
  end
end

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
alterparam field_rise = 1n
reset
tran 0.5n $t_stop 0 0.5n

let heavy_now = (v(RST_N) gt 0.6) * (v(xtop.sel) gt 0.5*v(VRECT))
let t_last_light = vecmax(time*(1 - heavy_now))
let t_first_heavy = vecmin(time + 1*(1 - heavy_now))
let step_ok = 1
if in_heavy > 0.5
  if t_last_light > $t_held
    echo "error: step run not in the heavy range from $t_held s (last light sample at $&t_last_light s)"
    let step_ok = 0
  end
else
  if t_first_heavy < 1
    echo "error: step run left the light range at $&t_first_heavy s"
    let step_ok = 0
  end
end

* peak and overshoot over the settled level
let step_vrect_max  = -1
let step_vrect_mean = -1
meas tran step_vrect_max  max v(VRECT)
meas tran step_vrect_mean avg v(VRECT) from=$t_from to=$t_stop
if step_vrect_max < 0 | step_vrect_mean < 0
  echo "error: a step figure was not measured"
else
  if step_ok > 0.5
    let step_overshoot = step_vrect_max - step_vrect_mean
    echo "step_vrect_max = $&step_vrect_max"
    echo "step_overshoot = $&step_overshoot"
  end
end
.endc
.end
