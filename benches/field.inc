* ==============================================================================
* field.inc  Reader field and tuned coil on both coil ends
* ==============================================================================

* Each side: open-circuit source, 16 ohm, 0.5 uH with 4.26 ohm (Q 10 at
* 13.56 MHz) and 275.5 pF in series. The two sides have opposite polarity and
* meet at the floating centre tap. The envelope rises linearly from ton over
* trise and holds at amp. It can move to amp2 at tstep and back to amp at
* tback, each over tstep_rise, and once more at tstep2 and tback2.

.subckt field LA LB VSS params: amp=0.85 ton=0 trise=1u amp2=-1 tstep=1 tback=1 tstep_rise=1u
+ tstep2=1 tback2=1

* envelope
benv env VSS v = 'amp*min(max((time-ton)/trise, 0), 1)
+               + (amp2 < 0 ? 0 : (amp2-amp)*(min(max((time-tstep)/tstep_rise, 0), 1)
+                                             - min(max((time-tback)/tstep_rise, 0), 1)
+                                             + min(max((time-tstep2)/tstep_rise, 0), 1)
+                                             - min(max((time-tback2)/tstep_rise, 0), 1)))'

* side A
bsrc_a  src_a ct  v = 'v(env)*sin(6.283185307179586*13.56e6*time)'
rsrc_a  src_a n1a 16
lcoil_a n1a   n2a 0.5u
rloss_a n2a   n3a 4.26
ctune_a n3a   LA  275.5p

* side B
bsrc_b  ct  src_b v = 'v(env)*sin(6.283185307179586*13.56e6*time)'
rsrc_b  src_b n1b 16
lcoil_b n1b   n2b 0.5u
rloss_b n2b   n3b 4.26
ctune_b n3b   LB  275.5p

* DC path for the floating centre tap
rct ct VSS 1G

.ends field
