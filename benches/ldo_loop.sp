ldo_loop: LDO loop gain, output impedance and supply rejection
* ==============================================================================
* ldo_loop.sp  LDO loop gain, output impedance and supply rejection
* ==============================================================================

* The loop is broken at the sense line inside the LDO (rsense, between VOUT
* and the amplifier's input follower). A current of v/R from VOUT into the
* sense node is the Norton form of a series source v in the sense line, so
* the loop gain is -v(VOUT)/(v(VOUT) + v). The amplifier side is a gate, so
* the voltage injection alone gives the loop gain.

.param vrect_dc = 1.55
.param load_dc  = 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* rectified node, forced behind 1 ohm, AC source for the rejection
vforce force 0 dc {vrect_dc} ac 0
rforce force VRECT 1

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* DC load, and an AC test current for the output impedance
iload VOUT 0 dc {load_dc}
itest 0 VOUT dc 0 ac 0

* loop injection across the sense line
iinject VOUT xldo.sense dc 0 ac 0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias     VRECT VREF IBP IBA 0 bias
xldo      VRECT VREF IBA VOUT DROP 0 ldo
xvout_cap VOUT 0 vout_cap

* POR bias input: its diode-connected nfet_01v8
xibp_diode IBP IBP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DROP into a gate like the POR's input
xdrop_p drop_b DROP VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrop_n drop_b DROP 0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
cw_vout VOUT 0 0.2p
cw_drop DROP 0 10f

.control
let r_sense = @r.xldo.rsense[resistance]
let i_inject = 1/r_sense

foreach vrect 1.22 1.95
  foreach load 0 50u 1m
    alterparam vrect_dc = $vrect
    alterparam load_dc  = $load
    reset

    echo "point: VRECT $vrect V, load $load A"

    * loop gain
    alter @iinject[acmag] = i_inject
    alter @itest[acmag]   = 0
    alter @vforce[acmag]  = 0
    ac dec 20 10 1g
    let loop     = -v(VOUT)/(v(VOUT) + 1)
    let loop_db  = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let ugf = -1
    let deg_at_ugf = -999
    meas ac ugf when loop_db=0 fall=1
    meas ac deg_at_ugf find loop_deg at=ugf
    if ugf < 0 | deg_at_ugf < -900
      echo "error: loop gain has no unity crossing at VRECT $vrect V, load $load A"
    else
      let phase_margin = 180 + deg_at_ugf
      let ugf_khz = ugf/1e3
      let loop_gain_low_db = loop_db[0]
      echo "phase_margin = $&phase_margin"
      echo "ugf_khz = $&ugf_khz"
      echo "loop_gain_low_db = $&loop_gain_low_db"
    end

    * output impedance
    alter @iinject[acmag] = 0
    alter @itest[acmag]   = 1
    ac dec 20 10 1g
    let zout = -1
    meas ac zout find vm(VOUT) at=1e6
    if zout < 0
      echo "error: output impedance not measured"
    else
      let zout_1mhz_ohm = zout
      echo "zout_1mhz_ohm = $&zout_1mhz_ohm"
    end

    * supply rejection
    alter @itest[acmag]   = 0
    alter @vforce[acmag]  = 1
    ac dec 20 10 1g
    let transfer = vm(VOUT)/vm(VRECT)
    let gain_supply = -1
    meas ac gain_supply find transfer at=1e6
    if gain_supply < 0
      echo "error: supply rejection not measured"
    else
      let rejection_1mhz_db = -20*log10(gain_supply)
      echo "rejection_1mhz_db = $&rejection_1mhz_db"
    end
  end
end
.endc
.end
