* ==============================================================================
* limiter_run.sp  Limiter DC currents against forced VRECT
* ==============================================================================

* The latched bridge holds one coil end at VRECT and the other at VSS, and
* the coil shunt between them then sees VRECT across it. LA's meter reads its
* current, and the sense half sees VRECT alone, so the coil shunt leaves the
* VRECT shunt's curve as it is and both currents come from one sweep. The
* step is fine, because the loop's high DC gain puts the whole clamp within
* about 10 mV.

vforce  VRECT 0 1.5
vla     LA    VRECT 0
vlb     LB    0     0

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xlim VRECT VREF LA LB 0 limiter

.control
dc vforce 1.2 2.0 0.0005
let icoil = -i(vla)
let ilim  = -i(vforce) - icoil
let n = length(ilim)
let k = 0
while k < n
  let v_k = v(VRECT)[k]
  let i_k = ilim[k]
  let c_k = icoil[k]
  echo "point = $&v_k $&i_k $&c_k"
  let k = k + 1
end
.endc
.end
