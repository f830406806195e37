heavy: heavy-range efficiency, rectified node and reverse charge at 1 mA
* ==============================================================================
* heavy.sp  Heavy-range rectifier efficiency and VRECT at 1 mA
* ==============================================================================

* The run starts settled at full load. VRECT starts above the POR release so
* the operating point finds reset released and the heavy range selected, then
* falls to its loaded level within about 1 us.

* The load ramps in from 0.2 us. The .ic on VOUT leaves the LDO's gate
* undefined in the operating point, so a load present at t = 0 pulled VOUT to
* 0.88 V within 50 ns and the POR's VOUT brown-out detector asserted reset.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field and input-current meter
xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a   fa LA 0
vin_b   fb LB 0

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=1m tload=0.2u tload_off=1

* reverse current, VRECT back into the bridge
brev rev 0 v = 'max(-i(v.xtop.vrect_meter), 0)'

.ic v(VRECT)=1.40 v(VOUT)=1.2
.save v(VRECT) v(LA) v(LB) i(vin_a) i(v.xtop.vrect_meter) v(rev) v(RST_N) v(VOUT)
.tran 0.2n 5u 0 0.2n

.control
run

* last 20 carrier periods, and the 20 before them for drift
let period  = 1/13.56e6
let t_end   = time[length(time)-1]
let t_start = t_end - 20*period
let t_early = t_start - 20*period

let vrect_mean  = -1
let vrect_early = -1
let irect_mean  = -1
let pin         = -1
let qrev        = -1
let rst_min     = -1
meas tran vrect_mean  avg v(VRECT)                 from=$&t_start to=$&t_end
meas tran vrect_early avg v(VRECT)                 from=$&t_early to=$&t_start
meas tran irect_mean  avg i(v.xtop.vrect_meter)    from=$&t_start to=$&t_end
let pin_inst = (v(LA) - v(LB))*i(vin_a)
meas tran pin         avg pin_inst                 from=$&t_start to=$&t_end
meas tran qrev        integ v(rev)                 from=$&t_start to=$&t_end
meas tran rst_min     min v(RST_N)                 from=$&t_start to=$&t_end

* Carrier and third-harmonic power, from the Fourier coefficients of the
* terminal voltage and current over the same window. Part of the input
* returns to the source as harmonics, so the carrier alone delivers more than
* the total real power.
let omega = 2*pi/period
let v_diff = v(LA) - v(LB)
let c1_v = v_diff*cos(omega*time)
let s1_v = v_diff*sin(omega*time)
let c1_i = i(vin_a)*cos(omega*time)
let s1_i = i(vin_a)*sin(omega*time)
let c3_v = v_diff*cos(3*omega*time)
let s3_v = v_diff*sin(3*omega*time)
let c3_i = i(vin_a)*cos(3*omega*time)
let s3_i = i(vin_a)*sin(3*omega*time)
let a1_v = 0
let b1_v = 0
let a1_i = 0
let b1_i = 0
let a3_v = 0
let b3_v = 0
let a3_i = 0
let b3_i = 0
meas tran a1_v integ c1_v from=$&t_start to=$&t_end
meas tran b1_v integ s1_v from=$&t_start to=$&t_end
meas tran a1_i integ c1_i from=$&t_start to=$&t_end
meas tran b1_i integ s1_i from=$&t_start to=$&t_end
meas tran a3_v integ c3_v from=$&t_start to=$&t_end
meas tran b3_v integ s3_v from=$&t_start to=$&t_end
meas tran a3_i integ c3_i from=$&t_start to=$&t_end
meas tran b3_i integ s3_i from=$&t_start to=$&t_end
let window = t_end - t_start
let p_carrier = 0.5*(2/window)^2*(a1_v*a1_i + b1_v*b1_i)
let p_third   = 0.5*(2/window)^2*(a3_v*a3_i + b3_v*b3_i)

* A reset inside the window would force the light range, so it voids the run.
let measured = 0
if vrect_mean > 0 & vrect_early > 0 & irect_mean > 0 & pin > 0 & qrev >= 0 & p_carrier > 0
  let measured = 1
end
if measured & rst_min < 0.6
  echo "error: reset asserted inside the window"
  let measured = 0
end

if measured
  let efficiency_pct    = 100*vrect_mean*irect_mean/pin
  let reverse_charge_pc = 1e12*qrev/20
  let drift_mv          = 1e3*(vrect_mean - vrect_early)
  let irect_ma          = 1e3*irect_mean
  echo "efficiency_pct = $&efficiency_pct"
  let efficiency_carrier_pct = 100*vrect_mean*irect_mean/p_carrier
  let carrier_power_uw       = 1e6*p_carrier
  let third_power_uw         = 1e6*p_third
  echo "efficiency_carrier_pct = $&efficiency_carrier_pct"
  echo "carrier_power_uw = $&carrier_power_uw"
  echo "third_power_uw = $&third_power_uw"
  echo "vrect = $&vrect_mean"
  echo "reverse_charge_pc = $&reverse_charge_pc"
  echo "drift_mv = $&drift_mv"
  echo "irect_ma = $&irect_ma"
  echo "rst_min = $&rst_min"
else
  echo "error: a measure failed, so no figure is printed"
end
.endc
.end
