* ==============================================================================
* core_run.sp  Doubler core behind the field network, one load point
* ==============================================================================

* Parameters set by the model bench: amp, heavy, iload, vstart, tstop and
* cwire (the top level's coil-end wire load). SEL and SEL_B are held from
* VRECT and VSS through 10 kohm, as in the core's own testbench.

.param heavy_on = {heavy > 0.5 ? 1 : 0}
.param rsel_on  = 10k
.param rsel_off = 1T

* field and input-current meter
xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a   fa LA 0
vin_b   fb LB 0

xdut    LA LB rect SEL SEL_B 0 doubler
vmeter  rect VRECT 0
xstore  VRECT 0 storage

* top-level wire loads on the coil ends
cw_la   LA 0 {cwire}
cw_lb   LB 0 {cwire}

* range select
rsel_h  SEL   VRECT {heavy_on ? rsel_on : rsel_off}
rsel_l  SEL   0     {heavy_on ? rsel_off : rsel_on}
rselb_h SEL_B VRECT {heavy_on ? rsel_off : rsel_on}
rselb_l SEL_B 0     {heavy_on ? rsel_on : rsel_off}

* DC sink with 0.2 V of compliance
bsink   VRECT 0 i = '{iload}*min(max(v(VRECT)/0.2, 0), 1)'

.ic v(VRECT)={vstart}
.save v(VRECT) v(LA) v(LB) i(vin_a) i(vmeter)
.tran 0.2n {tstop} 0 0.2n

.control
run

* last 20 carrier periods, and the 20 before them for drift
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period

let vrect_mean  = -1
let vrect_early = -1
let irect_mean  = -1e3
let pin         = -1
meas tran vrect_mean  avg v(VRECT)   from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)   from=$&t_early to=$&t_start
meas tran irect_mean  avg i(vmeter)  from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst   from=$&t_start to=$&t_end

if vrect_mean > 0 & vrect_early > 0 & irect_mean > -1 & pin > 0
  let drift_mv = 1e3*(vrect_mean - vrect_early)
  echo "vrect = $&vrect_mean"
  echo "irect = $&irect_mean"
  echo "pin = $&pin"
  echo "drift_mv = $&drift_mv"
else
  echo "error: a core measure failed"
end
.endc
.end
