active_core: doubler core with heavy_gate, 0.85 V per side, 1 mA
* ==============================================================================
* active_core.sp  Core with comparator gate drive, attempt testbench
* ==============================================================================

* The core bench of the drawn doubler with heavy_gate added. SEL is held at
* 1.4 V, IBC is a 1 uA source from the doubler's side of the meter, and
* ILOAD sinks the 1.25 uA that the LDO's replica carries at 1 mA, so the
* comparators are engaged throughout.

.include benches/field.inc
.include circuits/storage.spice

.param amp = 0.85

xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a   fa LA 0
vin_b   fb LB 0

xdut    LA LB rect SEL SEL_B GA GB 0 doubler
xgate   LA LB rect SEL SEL_B IBC ILOAD GA GB 0 heavy_gate
vmeter  rect VRECT 0
xstore  VRECT 0 storage

* range select and bias
vsel    SEL   0 dc 1.4
rselb   SEL_B 0 10k
ibias   rect  IBC 1u
isense  ILOAD 0 1.25u

* DC sink with 0.2 V of compliance
bsink   VRECT 0 i = '1m*min(max(v(VRECT)/0.2, 0), 1)'
brev    rev   0 v = 'max(-i(vmeter), 0)'

.ic v(VRECT)=1.3
.save v(VRECT) v(LA) v(LB) i(vin_a) i(vmeter) v(rev)
.tran 0.1n 4u 0 0.1n

.control
run
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period
meas tran vrect_mean  avg v(VRECT)  from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)  from=$&t_early to=$&t_start
meas tran irect_mean  avg i(vmeter) from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst  from=$&t_start to=$&t_end
meas tran qrev        integ v(rev)  from=$&t_start to=$&t_end
let over_a = v(LA) - v(VRECT)
let over_b = v(LB) - v(VRECT)
meas tran over_a_max  max over_a    from=$&t_start to=$&t_end
meas tran over_b_max  max over_b    from=$&t_start to=$&t_end
let efficiency_pct    = 100*vrect_mean*irect_mean/pin
let reverse_charge_pc = 1e12*qrev/20
let drift_mv          = 1e3*(vrect_mean - vrect_early)
echo "efficiency_pct = $&efficiency_pct"
echo "vrect = $&vrect_mean"
echo "drift_mv = $&drift_mv"
echo "reverse_charge_pc = $&reverse_charge_pc"
.endc
.end
