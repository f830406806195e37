limiter_loop: limiter loop gain at 1 mA and 25 mA of shunt current
* ==============================================================================
* limiter_loop.sp  Limiter loop gain, opened at the shunt gate
* ==============================================================================

* VRECT is fed through 20 ohm and holds the storage capacitor. The loop is
* opened between the sense half and the shunt half of the limiter by a series
* voltage probe and a shunt current probe, and the loop gain is combined from
* the two AC runs (Tian's method), so both sides keep their own loading.

* supply through 20 ohm, storage on VRECT
vsrc src 0 1.8
rsrc src VRECT 20
xstorage VRECT 0 storage

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* limiter opened at the shunt gate
xsense VRECT VREF gate_drv 0 limiter_sense
vprobe gate_drv gate_sh 0 ac 0
iprobe 0 gate_drv 0 ac 0
xshunt VRECT gate_sh 0 0 0 limiter_shunt

* An unpowered limiter makes the sign-off netlist the cell that holds both
* halves. All its pins are grounded, so it carries no current.
xunused 0 0 0 0 0 limiter

.control

* source levels for 1 mA and 25 mA into the limiter
dc vsrc 1.5 2.5 0.002
let ilim = -vsrc#branch
let vsrc_1 = -1
let vsrc_25 = -1
meas dc vsrc_1  find v(src) when ilim=1m  rise=1
meas dc vsrc_25 find v(src) when ilim=25m rise=1
if vsrc_1 < 0 | vsrc_25 < 0
  echo "error: shunt current not reached in the sweep"
  quit 1
end
set level_1 = $&vsrc_1
set level_25 = $&vsrc_25

* 1 mA in the shunt, AC runs ac1 and ac2
alter vsrc dc = $level_1
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 2g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 2g
let vx1 = ac1.v(gate_drv)
let iv1 = ac1.vprobe#branch
let vx2 = ac2.v(gate_drv)
let iv2 = ac2.vprobe#branch
let loop = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let f_cross = -1
let deg_cross = 1
meas ac f_cross   when loop_mag=1 fall=last
meas ac deg_cross find loop_deg when loop_mag=1 fall=last
if f_cross < 0 | deg_cross > 0
  echo "error: loop gain crossover not found at 1 mA"
else
  let phase_margin = 180 + deg_cross
  echo "note: 1 mA, crossover at $&f_cross Hz"
  echo "phase_margin = $&phase_margin"
end

* 25 mA in the shunt, AC runs ac3 and ac4
alter vsrc dc = $level_25
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 2g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 2g
let vx1 = ac3.v(gate_drv)
let iv1 = ac3.vprobe#branch
let vx2 = ac4.v(gate_drv)
let iv2 = ac4.vprobe#branch
let loop = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let f_cross = -1
let deg_cross = 1
meas ac f_cross   when loop_mag=1 fall=last
meas ac deg_cross find loop_deg when loop_mag=1 fall=last
if f_cross < 0 | deg_cross > 0
  echo "error: loop gain crossover not found at 25 mA"
else
  let phase_margin = 180 + deg_cross
  echo "note: 25 mA, crossover at $&f_cross Hz"
  echo "phase_margin = $&phase_margin"
end
.endc
.end
