field_loss: reset against a field loss at full load
* ==============================================================================
* field_loss.sp  Reset assertion when the field is lost at full load
* ==============================================================================

* The run starts settled with no load. VRECT starts above the POR release, so
* the operating point finds reset released and the range selected. The tag
* ramps 1 mA in from 0.5 us over 1 us, and at 4 us the field falls to zero
* over 0.2 us while the tag keeps drawing its load. VOUT must stay at or above
* 1.10 V while RST_N is above half of VOUT.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=0.1u amp2=0 tstep=4u tstep_rise=0.2u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=1m tload=0.5u tload_off=1

* The limiter's let-go memory starts discharged, as after a start that never
* came near the set point; left free, the operating point failed at ss_cold
* and fell back to a transient from zero.
.ic v(VRECT)=1.40 v(VOUT)=1.2 v(xtop.xlimiter.xsense.armed)=0
.save v(VRECT) v(VOUT) v(RST_N)
.tran 0.2n 5.6u 0 0.2n

.control
run

* ------------------------------------------------------------------------------
* Case reached
* ------------------------------------------------------------------------------
* Reset must be released through the microsecond before the loss, with the
* load in, and VRECT must collapse after it.
let margin    = v(RST_N) - 0.5*v(VOUT)
let before    = (time gt 3u) and (time lt 4u)
let held      = vecmin(margin + 10*(1 - before))
let after     = time gt 4u
let vrect_end = vecmin(v(VRECT) + 10*(1 - after))
echo "released_margin_before = $&held"
echo "vrect_after_loss = $&vrect_end"

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
* Below 0.5 V on VOUT no logic level is defined, so those points are left
* out. VOUT falls continuously, so a late assertion still shows between
* 1.10 V and 0.5 V.
if held le 0
  echo "error: reset was not released and settled before the field loss"
else
  if vrect_end gt 0.9
    echo "error: VRECT did not collapse, so the field loss was not reached"
  else
    let released = (margin gt 0) and (v(VOUT) gt 0.5)
    let vout_min_released = vecmin(v(VOUT) + 10*(1 - released))
    let t_assert = vecmax(time*released)
    let assert_ns = (t_assert - 4u)*1e9
    echo "vout_min_released = $&vout_min_released"
    echo "assert_ns = $&assert_ns"
  end
end
.endc
.end
