* ==============================================================================
* model_run.sp  Averaged model behind the source equivalent, one point
* ==============================================================================

* Each side is vside (pi/4 of the open-circuit amplitude) behind rside (half
* of pi^2/8 times the loop resistance), the DC equivalent of the tuned source
* driving a latched bridge. The script sets vside, rside and iload, and puts
* the compiled model's path in place of @OSDI@.

vside_a src_a 0 {vside}
rside_a src_a fa {rside}
vside_b 0 src_b {vside}
rside_b src_b LB {rside}
vin_a   fa LA 0

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xmodel LA LB VRECT VOUT VREF 0 gratwin_model
iload  VOUT 0 {iload}

.control
pre_osdi @OSDI@
op
let vrect_v = v(VRECT)
let vout_v  = v(VOUT)
let irect_a = i(v.xmodel.vrect_meter)
let pin_w   = (v(LA) - v(LB))*i(vin_a)
echo "vrect = $&vrect_v"
echo "vout = $&vout_v"
echo "irect = $&irect_a"
echo "pin = $&pin_w"
.endc
.end
