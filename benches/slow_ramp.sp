slow_ramp: LDO output after a 200 us ramp of the rectified node
* ==============================================================================
* slow_ramp.sp  Self-biased start-up on a slow rectified-node ramp
* ==============================================================================

* VRECT rises from 0 to 1.5 V over 200 us and holds, with VREF present
* throughout. Nothing is set by the bench: the bias block must start by
* itself and bring up IBA, and the LDO must then regulate.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* rectified node, ramped behind 100 ohm into the storage capacitor
vramp ramp 0 pwl(0 0  200u 1.5  250u 1.5)
rramp ramp VRECT 100

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* ammeter on IBA, as seen by the LDO
vm_iba IBA iba_ldo 0

xstorage  VRECT 0 storage
xbias     VRECT VREF IBP IBA 0 bias
xldo      VRECT VREF iba_ldo VOUT DROP 0 ldo
xvout_cap VOUT 0 vout_cap

* POR bias input: its diode-connected nfet_01v8
xibp_diode IBP IBP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DROP into a gate like the POR's input
xdrop_p drop_b DROP VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrop_n drop_b DROP 0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
cw_vout VOUT 0 0.2p
cw_drop DROP 0 10f

.save v(VOUT) v(VRECT) v(VREF) v(DROP) i(vm_iba)
.tran 20n 250u 0 100n

.control
run

let vout_end = -1
let vref_end = -1
let t_bias   = -1
let t_vout   = -1
meas tran vout_end avg v(VOUT) from=240u to=250u
meas tran vref_end avg v(VREF) from=240u to=250u
meas tran t_bias when i(vm_iba)=0.5u rise=1
meas tran t_vout when v(VOUT)=1.16 rise=last

if vout_end < 0 | vref_end < 0 | t_bias < 0 | t_vout < 0
  echo "error: start-up not seen, or a slow_ramp measure failed"
else
  let vout_dev = abs(vout_end - vref_end)
  let vrect_bias_on = 1.5*t_bias/200u
  let vrect_in_band = 1.5*t_vout/200u
  echo "vout_dev = $&vout_dev"
  echo "vrect_bias_on = $&vrect_bias_on"
  echo "vrect_in_band = $&vrect_in_band"
end
.endc
.end
