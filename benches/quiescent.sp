quiescent: front-end current with no load, VRECT forced at 1.55 V
* ==============================================================================
* quiescent.sp  Quiescent current, no load, VRECT at 1.55 V
* ==============================================================================

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* forced rectified node
vforce force 0 1.55
rforce force VRECT 1

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* no field, coil network still attached
xfield LA LB 0 field amp=0

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

* With no field the bridge is a latch. Its symmetric operating point, both
* coil ends near 0.72 V, is metastable, so start it latched.
.ic v(LA)=1.55 v(LB)=0

.save v(VRECT) v(VOUT) i(vforce)
.tran 10n 40u

.control
run

meas tran iq avg i(vforce) from=30u to=40u
let current_ua = -iq*1e6
echo "current_ua = $&current_ua"
.endc
.end
