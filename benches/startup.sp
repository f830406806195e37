startup: field-on at amp, no load, LDO in regulation and reset released
* ==============================================================================
* startup.sp  Field-on to regulated output and reset release
* ==============================================================================

* heavy = 0 keeps RANGE low, as in a tag whose core is unpowered at field-on.
* heavy = 1 ties RANGE to VOUT from the start, as a tag that holds RANGE high
* through reset can do, so the IP must still start from the light range.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field on at t = 0 over 1 us
xfield LA LB 0 field amp={amp} ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(VOUT) v(RST_N) v(VREF)
.tran 1n 30u 0 1n

.control
run

* reset release, and the last entry of VOUT into its band
let t_release = -1
let t_low     = -1
let t_high    = -1
meas tran t_release when v(RST_N)=0.6 rise=last
meas tran t_low     when v(VOUT)=1.16 rise=last
meas tran t_high    when v(VOUT)=1.24 fall=last
let vout_end = -1
meas tran vout_end  avg v(VOUT) from=28u to=30u

* A run that never gets ready reports its own length, a lower bound.
let ready = 30u
if t_release > 0 & vout_end > 1.16 & vout_end < 1.24
  let ready = t_release
  if t_low > ready
    let ready = t_low
  end
  if t_high > ready
    let ready = t_high
  end
else
  echo "note: not ready within the 30 us run"
end
let ready_us = ready*1e6
echo "ready_us = $&ready_us"
.endc
.end
