frontend: whole front end, field to regulated 1 mA output
* ==============================================================================
* frontend.sp  Whole front end from field-on to a 1 mA load
* ==============================================================================

* The tag waits for reset release, sets RANGE high 0.5 us later, and ramps
* 1 mA in over the next 1 us. VOUT is judged from 3 us after release.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field on at t = 0 over 1 us
xfield LA LB 0 field amp={amp} ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=1 heavy=1 iload=1m

.save v(VRECT) v(VOUT) v(RST_N) v(VREF) v(RANGE)
.tran 1n 28u 0 1n

.control
run

* first release
let released  = v(RST_N) gt 0.6
let t_release = vecmin(time + 1*(1 - released))
if t_release gt 20u
  echo "error: reset not released by 20 us, so the tag never loaded the output"
else
  let t_from = t_release + 3u
  let t_to   = t_release + 8u
  meas tran vref_dc   avg v(VREF)  from=$&t_from to=$&t_to
  meas tran vmax      max v(VOUT)  from=$&t_from to=$&t_to
  meas tran vmin      min v(VOUT)  from=$&t_from to=$&t_to
  meas tran range_min min v(RANGE) from=$&t_from to=$&t_to

  let dev_high = vmax - vref_dc
  let dev_low  = vref_dc - vmin
  let vout_dev = dev_high
  if dev_low gt vout_dev
    let vout_dev = dev_low
  end
  let release_us = t_release*1e6
  echo "vout_dev = $&vout_dev"
  echo "release_us = $&release_us"
  echo "range_min = $&range_min"
end
.endc
.end
