ldo_dc: LDO output at VRECT 1.22 and 1.95 V, loads 0 and 1 mA
* ==============================================================================
* ldo_dc.sp  LDO output at forced VRECT, no load and 1 mA
* ==============================================================================

* Four settled points in one transient: 1.22 V at no load and at 1 mA, then
* 1.95 V at 1 mA and at no load. A fifth point at 1.55 V and no load gives
* the quiescent currents of the regulator and of the bias block, and a sixth
* at 1.14 V and 1 mA gives the dropout. IBA is read at 1.22 V and at 1.55 V.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* rectified node, forced behind 1 ohm
vforce force 0 pwl(0 1.22  30u 1.22  31u 1.95  60u 1.95  61u 1.55  75u 1.55  76u 1.14  90u 1.14)
rforce force VRECT 1

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* load, 1 mA from 15 us to 45 us and from 76 us, 1 us edges
iload VOUT 0 pwl(0 0  15u 0  16u 1m  45u 1m  46u 0  76u 0  77u 1m  90u 1m)

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* ammeters on each block's supply and on IBA
vm_ldo  VRECT vrect_ldo  0
vm_bias VRECT vrect_bias 0
vm_iba  IBA   iba_ldo    0

xbias     vrect_bias VREF IBP IBA 0 bias
xldo      vrect_ldo  VREF iba_ldo VOUT DROP 0 ldo
xvout_cap VOUT 0 vout_cap

* POR bias input: its diode-connected nfet_01v8
xibp_diode IBP IBP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DROP into a gate like the POR's input
xdrop_p drop_b DROP VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrop_n drop_b DROP 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
cw_vout VOUT 0 0.2p
cw_drop DROP 0 10f

.save v(VOUT) v(VRECT) v(DROP) i(vm_ldo) i(vm_bias) i(vm_iba)
.tran 10n 90u

.control
run

let vout_a = -1
let vout_b = -1
let vout_c = -1
let vout_d = -1
let i_ldo  = -1
let i_bias = -1
let iba_low = -1
let iba_mid = -1
let vout_e = -1
let drop_clear = -1
let drop_set = -1
meas tran vout_a avg v(VOUT)     from=13u to=15u
meas tran vout_b avg v(VOUT)     from=28u to=30u
meas tran vout_c avg v(VOUT)     from=43u to=45u
meas tran vout_d avg v(VOUT)     from=58u to=60u
meas tran i_ldo  avg i(vm_ldo)   from=73u to=75u
meas tran i_bias avg i(vm_bias)  from=73u to=75u
meas tran iba_low avg i(vm_iba)  from=13u to=15u
meas tran iba_mid avg i(vm_iba)  from=73u to=75u
meas tran vout_e avg v(VOUT)     from=88u to=90u
meas tran drop_clear avg v(DROP) from=73u to=75u
meas tran drop_set   avg v(DROP) from=88u to=90u

if vout_a < 0 | vout_b < 0 | vout_c < 0 | vout_d < 0 | i_ldo < 0 | i_bias < 0 | iba_low < 0 | iba_mid < 0 | vout_e < 0 | drop_clear < 0 | drop_set < 0
  echo "error: an ldo_dc measure failed"
else
  echo "vout = $&vout_a"
  echo "vout = $&vout_b"
  echo "vout = $&vout_c"
  echo "vout = $&vout_d"
  let ldo_quiescent_ua  = i_ldo*1e6
  let bias_quiescent_ua = i_bias*1e6
  echo "ldo_quiescent_ua = $&ldo_quiescent_ua"
  echo "bias_quiescent_ua = $&bias_quiescent_ua"
  let iba_ua = iba_low*1e6
  echo "iba_ua = $&iba_ua"
  let iba_ua = iba_mid*1e6
  echo "iba_ua = $&iba_ua"
  echo "vout_dropout = $&vout_e"
  echo "drop_set_v = $&drop_set"
  let drop_clear_ok = 0
  if drop_clear < 0.1
    let drop_clear_ok = 1
  end
  echo "drop_clear_ok = $&drop_clear_ok"
end
.endc
.end
