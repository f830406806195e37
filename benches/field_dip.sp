field_dip: RANGE held high through a field dip that resets the tag
* ==============================================================================
* field_dip.sp  Recovery from a field dip with RANGE held high
* ==============================================================================

* Field-on at amp. The tag loads 1 mA after release and keeps RANGE high
* through reset. The field dips to 0.65 V per side from 12 us to 14 us, which
* resets the tag while VOUT stays up. The IP must fall back to the light
* range and release again.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u amp2=0.65 tstep=12u tback=14u tstep_rise=0.2u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=1 hold=1 heavy={heavy} iload=1m

.save v(VRECT) v(VOUT) v(RST_N)
.tran 1n 34u 0 1n

.control
run

* reset during the dip, and the last release after it
let low_after = (v(RST_N) lt 0.6) and (time gt 12u)
let reset_seen = vecmax(low_after)
let t_end  = time[length(time)-1]
let t_last = vecmax(time*low_after)
echo "reset_seen = $&reset_seen"
meas tran vout_dip_min min v(VOUT) from=12u to=20u
echo "vout_dip_min = $&vout_dip_min"

* A run that never releases again reports its own length, a lower bound.
if reset_seen lt 0.5
  echo "error: the dip did not reset the tag, so the case was not reached"
else
  if t_last ge t_end
    echo "note: not released again within the run"
  end
  let recovery_us = (t_last - 14u)*1e6
  echo "recovery_us = $&recovery_us"
end
.endc
.end
