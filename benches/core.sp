core: doubler core alone, efficiency into the storage and a DC sink
* ==============================================================================
* core.sp  Doubler core efficiency behind the field network
* ==============================================================================

* The run starts settled, VRECT near its loaded level for the range. SEL and
* SEL_B are held from VRECT and VSS through 10 kohm, as the level shifter's
* drivers hold them.

* The model testbench runs this deck for its doubler block runs and rewrites
* the lines of iload, tstop, vstart, cwire and drift_max with its own values.

.include benches/field.inc
.include circuits/storage.spice

.param heavy_on  = {heavy > 0.5 ? 1 : 0}
.param iload     = {heavy_on ? 1m : 70u}
.param tstop     = {heavy_on ? 5u : 8u}
.param vstart    = {heavy_on ? 1.24 : 1.38}
.param cwire     = 0
.param rsel_on   = 10k
.param rsel_off  = 1T

* field and input-current meter
xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a   fa LA 0
vin_b   fb LB 0

xdut LA LB rect SEL SEL_B 0 doubler

* The efficiency measure reads the doubler's output current here.
vmeter  rect VRECT 0
xstore  VRECT 0 storage

* top-level coil-end wire load, none for the core alone
cw_la   LA 0 {cwire}
cw_lb   LB 0 {cwire}

* range select, as the level shifter would hold it
rsel_h  SEL   VRECT {heavy_on ? rsel_on : rsel_off}
rsel_l  SEL   0     {heavy_on ? rsel_off : rsel_on}
rselb_h SEL_B VRECT {heavy_on ? rsel_off : rsel_on}
rselb_l SEL_B 0     {heavy_on ? rsel_on : rsel_off}

* DC sink with 0.2 V of compliance
bsink VRECT 0 i = '{iload}*min(max(v(VRECT)/0.2, 0), 1)'

* reverse current, VRECT back into the bridge
brev rev 0 v = 'max(-i(vmeter), 0)'

.ic v(VRECT)={vstart}
.save v(VRECT) v(LA) v(LB) i(vin_a) i(vmeter) v(rev)
.tran 0.2n {tstop} 0 0.2n

.control
run

* last 20 carrier periods, and the 20 before them for drift
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period

* irect starts far below any real value, since a no-load run can end with
* the bridge returning a little charge from VRECT
let vrect_mean  = -1
let vrect_early = -1
let irect_mean  = -1e3
let pin         = -1
let qrev        = -1
meas tran vrect_mean  avg v(VRECT)   from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)   from=$&t_early to=$&t_start
meas tran irect_mean  avg i(vmeter)  from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst   from=$&t_start to=$&t_end
meas tran qrev        integ v(rev)   from=$&t_start to=$&t_end

let measured = 0
if vrect_mean > 0 & vrect_early > 0 & irect_mean > -1 & pin > 0 & qrev >= 0
  let measured = 1
end

* A drift above 2 mV a window is more than 1.4 uA into the storage, 2% of
* the light load, so the run has not settled.
let drift_max = 2
let drift_mv  = 1e3*(vrect_mean - vrect_early)
if measured & abs(drift_mv) > drift_max
  echo "error: VRECT has not settled, drift $&drift_mv mV from $&vrect_mean V"
  let measured = 0
end

if measured
  let efficiency_pct    = 100*vrect_mean*irect_mean/pin
  let reverse_charge_pc = 1e12*qrev/20
  let irect_ua          = 1e6*irect_mean
  let pin_uw            = 1e6*pin
  echo "efficiency_pct = $&efficiency_pct"
  echo "vrect = $&vrect_mean"
  echo "reverse_charge_pc = $&reverse_charge_pc"
  echo "drift_mv = $&drift_mv"
  echo "irect_ua = $&irect_ua"
  echo "pin_uw = $&pin_uw"
else
  echo "error: a measure failed, so no figure is printed"
end
.endc
.end
