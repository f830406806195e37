brownout: weak field, the tag loads 1 mA whenever reset is released
* ==============================================================================
* brownout.sp  Reset against dropout at the bottom of the field range
* ==============================================================================

* Copy for the fourth field_loss attempt: the same testbench on this
* folder's top cell, whose POR takes SEL.

* Field-on at 0.85 V per side, then the field weakens to amp at 14 us, after
* the tag has loaded. The tag sets RANGE 0.5 us after release and ramps 1 mA in
* over 1 us. It drops both when reset asserts. VOUT must stay at or above
* 1.10 V while RST_N is high.

.include doc/attempts/field_loss-4/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp=0.85 ton=0 trise=1u amp2={amp} tstep=14u tstep_rise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=1 heavy=1 iload=1m

.save v(VRECT) v(VOUT) v(RST_N)
.tran 1n 30u 0 1n

.control
run

* VOUT while released; RST_N above 0.6 V counts as released
let released = v(RST_N) gt 0.6
let releases = vecmax(released)
echo "releases = $&releases"
if releases gt 0.5
  let vout_min_released = vecmin(v(VOUT) + 10*(1 - released))
  echo "vout_min_released = $&vout_min_released"
else
  echo "error: reset never released at 0.85 V, so the brown-out was not reached"
end
.endc
.end
