field_dip: RANGE held high through a field dip that resets the tag
* ==============================================================================
* field_dip.sp  Recovery from a field dip with RANGE held high
* ==============================================================================

* Field-on at amp. The tag loads 1 mA after release and keeps RANGE high
* through reset. The field dips to 0.65 V per side from 17 us to 19 us, after
* the slowest first release, which resets the tag while VOUT stays up. The IP
* must fall back to the light range and release again.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u amp2=0.65 tstep=17u tback=19u tstep_rise=0.2u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=1 hold=1 heavy={heavy} iload=1m

.save v(VRECT) v(VOUT) v(RST_N)
.tran 1n 39u 0 1n

.control
run

* first release, which must leave the tag loaded before the dip
let released  = v(RST_N) gt 0.6
let t_first   = vecmin(time + 1*(1 - released))

* reset during the dip, and the last release after it
let low_after = (v(RST_N) lt 0.6) and (time gt 17u)
let reset_seen = vecmax(low_after)
let t_end  = time[length(time)-1]
let t_last = vecmax(time*low_after)
echo "reset_seen = $&reset_seen"
meas tran vout_dip_min min v(VOUT) from=17u to=25u
echo "vout_dip_min = $&vout_dip_min"

* The run ends 20 us after the dip, exactly the row's limit, so a run that
* never releases again is an error rather than a figure at the limit.
if t_first gt 15.5u
  echo "error: no release by 15.5 us, so the tag was not loaded before the dip"
else
if reset_seen lt 0.5
  echo "error: the dip did not reset the tag, so the case was not reached"
else
  if t_last ge t_end
    echo "error: not released again within the run"
  else
    let recovery_us = (t_last - 19u)*1e6
    echo "recovery_us = $&recovery_us"
  end
end
end
.endc
.end
