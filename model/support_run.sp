* ==============================================================================
* support_run.sp  LDO and quiescent blocks with VRECT forced
* ==============================================================================

* The blocks that sit on VRECT besides the doubler and the limiter, with the
* reset and range logic wired as in the top cell. Settled windows:
*   0 to 20 us    1.55 V, no load
*   20 to 35 us   1.55 V, 1 mA
*   35 to 50 us   1.30 V, no load
*   50 to 65 us   1.14 V, 1 mA (dropout)
*   65 to 80 us   1.14 V, 0.5 mA (dropout)

vforce force 0 pwl(0 1.55  35u 1.55  36u 1.30  50u 1.30  51u 1.14  80u 1.14)
rforce force VRECT 1
vmeter VRECT vrect_blocks 0

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* load, 1 us edges
iload VOUT 0 pwl(0 0  20u 0  21u 1m  35u 1m  36u 0  50u 0  51u 1m  65u 1m  66u 0.5m  80u 0.5m)

xrange    RANGE RST_N VOUT vrect_blocks SEL SEL_B 0 range_shift
xpor      vrect_blocks VREF VOUT IBP DROP RST_N 0 por
xldo      vrect_blocks VREF IBA VOUT DROP 0 ldo
xvout_cap VOUT 0 vout_cap
xbias     vrect_blocks VREF IBP IBA 0 bias

* RANGE follows VOUT through 1 kohm, RST_N drives the tag's inverter
rrange  VOUT RANGE 1k
xrst    RST_N 0 0 VOUT VOUT rst_b sky130_fd_sc_hd__inv_1

* wire loads, as in the top cell
cw_vout  VOUT  0 0.2p
cw_rst   RST_N 0 20f
cw_range RANGE 0 20f

.save v(VOUT) v(VRECT) i(vmeter)
.tran 10n 80u

.control
run
let vout_a = -1
let vout_b = -1
let vout_c = -1
let vout_d = -1
let iq_a = -1
let iq_b = -1
let iq_c = -1
meas tran vout_a avg v(VOUT)    from=18u to=20u
meas tran iq_a   avg i(vmeter)  from=18u to=20u
meas tran vout_b avg v(VOUT)    from=33u to=35u
meas tran iq_b   avg i(vmeter)  from=33u to=35u
meas tran iq_c   avg i(vmeter)  from=48u to=50u
meas tran vout_c avg v(VOUT)    from=63u to=65u
meas tran vout_d avg v(VOUT)    from=78u to=80u
if vout_a > 0 & vout_b > 0 & vout_c > 0 & vout_d > 0 & iq_a > 0 & iq_b > 0 & iq_c > 0
  let iq_b = iq_b - 1m
  echo "vout_noload = $&vout_a"
  echo "vout_load = $&vout_b"
  echo "iq_high = $&iq_a"
  echo "iq_high_load = $&iq_b"
  echo "iq_low = $&iq_c"
  echo "vout_dropout_full = $&vout_c"
  echo "vout_dropout_half = $&vout_d"
else
  echo "error: a support measure failed"
end
.endc
.end
