points: efficiency, VRECT and VOUT at one field, range and load
* ==============================================================================
* points.sp  Efficiency, VRECT and VOUT at one operating point
* ==============================================================================

* The heavy and light benches at any load: amp, heavy and iload come from the
* command line. The run starts settled above the POR release so that the
* operating point finds reset released, at 1.40 V in the heavy range and at
* 1.38 V in the light range, where the output resistance is high and a start
* far from the loaded level would not settle within the run.

* Above 1.1 V per side the limiter clamps, and the start is 1.71 V, its set
* point. A start at 1.40 V left the limiter's hold node released, so VRECT
* overshot to 1.9 V (1.3 V per side) and 2.3 V (2.0 V per side), the dropout
* flag rose and reset asserted, which voided the 1 mA points. A run whose
* VRECT still moves by more than 10 mV between the last two windows of 20
* periods is not settled and prints an error.

* The load ramps in from 0.2 us. The .ic on VOUT leaves the LDO's gate
* undefined in the operating point, so a load present at t = 0 would trip the
* POR's VOUT brown-out detector.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

.param vstart = {amp > 1.1 ? 1.71 : (heavy > 0.5 ? 1.40 : 1.38)}
.param tstop  = {amp > 1.1 || heavy < 0.5 ? 8u : 5u}

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field and input-current meter
xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a   fa LA 0
vin_b   fb LB 0

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload={iload} tload=0.2u tload_off=1

.ic v(VRECT)={vstart} v(VOUT)=1.2
.save v(VRECT) v(LA) v(LB) i(vin_a) i(v.xtop.vrect_meter) v(RST_N) v(VOUT)
.tran 0.2n {tstop} 0 0.2n

.control
run

* last 20 carrier periods, as the heavy and light benches, and the 20 before
* them for drift
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period

let vrect_mean  = -1
let vrect_early = -1
let vout_mean   = -1
let irect_mean  = -1
let pin         = -1
let rst_min     = -1
meas tran vrect_mean  avg v(VRECT)              from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)              from=$&t_early to=$&t_start
meas tran vout_mean   avg v(VOUT)               from=$&t_start to=$&t_end
meas tran irect_mean  avg i(v.xtop.vrect_meter) from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst              from=$&t_start to=$&t_end
meas tran rst_min     min v(RST_N)              from=$&t_start to=$&t_end

* A reset inside the window would force the light range, so it voids the run.
let measured = 0
if vrect_mean > 0 & vrect_early > 0 & vout_mean > 0 & irect_mean > 0 & pin > 0
  let measured = 1
end
if measured & rst_min < 0.6
  echo "error: reset asserted inside the window"
  let measured = 0
end
if measured & abs(vrect_mean - vrect_early) > 0.01
  let drift_mv = 1e3*(vrect_mean - vrect_early)
  echo "error: VRECT not settled, it moved by $&drift_mv mV over 20 periods"
  let measured = 0
end

if measured
  let efficiency_pct = 100*vrect_mean*irect_mean/pin
  let drift_mv       = 1e3*(vrect_mean - vrect_early)
  echo "efficiency_pct = $&efficiency_pct"
  echo "vrect = $&vrect_mean"
  echo "vout = $&vout_mean"
  echo "drift_mv = $&drift_mv"
  echo "rst_min = $&rst_min"
else
  echo "error: a measure failed, so no figure is printed"
end
.endc
.end
