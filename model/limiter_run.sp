* ==============================================================================
* limiter_run.sp  Limiter DC current against forced VRECT
* ==============================================================================

* Only the shunt on VRECT is characterised. The coil-end shunts draw their
* current through the source network, which this DC sweep does not have, so
* their drains sit at VSS.

vforce  VRECT 0 1.5
vla     LA    0     0
vlb     LB    0     0

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xlim VRECT VREF LA LB 0 limiter

.control
dc vforce 1.2 2.0 0.002
let ilim = -i(vforce)
let n = length(ilim)
let k = 0
while k < n
  let v_k = v(VRECT)[k]
  let i_k = ilim[k]
  echo "point = $&v_k $&i_k"
  let k = k + 1
end
.endc
.end
