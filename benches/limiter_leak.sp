limiter_leak: limiter current with VRECT forced at 1.55 V
* ==============================================================================
* limiter_leak.sp  Limiter current at 1.55 V, coil ends latched
* ==============================================================================

* The bridge latch holds one coil end at VRECT and the other at VSS, so the
* coil-end shunts see the full rail. Every supply current of the limiter is
* summed.

* forced rectified node and latched coil ends
vforce VRECT 0 1.55
vla    LA    VRECT 0
vlb    LB    0     0

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xlim VRECT VREF LA LB 0 limiter

.control
op
let current_ua = -1
let current_ua = -i(vforce)*1e6
if current_ua < 0
  echo "error: limiter current not measured"
else
  echo "current_ua = $&current_ua"
end
.endc
.end
