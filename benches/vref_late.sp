vref_late: field-on with the reference held at zero for 20 us
* ==============================================================================
* vref_late.sp  Field-on before the reference, then a reference ramp
* ==============================================================================

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference: 0 for 20 us, then a 2 us ramp, behind 10 kohm
vref_src vref_s 0 pwl(0 0 20u 0 22u {vref})
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy=0 iload=0

.save v(VRECT) v(VOUT) v(RST_N) v(VREF)
.tran 1n 34u 0 1n

.control
run

meas tran vrect_max max v(VRECT)
echo "vrect_max = $&vrect_max"

* first release
let released  = v(RST_N) gt 0.6
let t_release = vecmin(time + 1*(1 - released))
if t_release gt 1
  echo "error: reset never released after the reference came up"
else
  meas tran vref_at_release find v(VREF) at=$&t_release
  meas tran vout_at_release find v(VOUT) at=$&t_release
  echo "vref_at_release = $&vref_at_release"
  echo "vout_at_release = $&vout_at_release"
end
.endc
.end
