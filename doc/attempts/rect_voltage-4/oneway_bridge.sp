oneway_bridge: ideal one-way switches behind the reader field, 1 mA
* ==============================================================================
* oneway_bridge.sp  One-way bridge bound behind the field network
* ==============================================================================

* Analysis deck of the fourth rect_voltage attempt, not a testbench of the IP.
* Each switch conducts forward only, with resistance rsw, so the coil ends are
* released between conduction intervals. Run with plain ngspice from the
* project root: ngspice -b doc/attempts/rect_voltage-4/oneway_bridge.sp

.include benches/field.inc
.param rsw  = 14
.param cend = 3p

xfield fa fb 0 field amp=0.85 ton=0 trise=0.1u
vin_a  fa LA 0
vin_b  fb LB 0

* one-way switches, smooth at zero
bpa LA VRECT i = '(v(LA,VRECT) + sqrt(v(LA,VRECT)^2 + 1e-6))/(2*{rsw})'
bpb LB VRECT i = '(v(LB,VRECT) + sqrt(v(LB,VRECT)^2 + 1e-6))/(2*{rsw})'
bna 0  LA    i = '(v(0,LA) + sqrt(v(0,LA)^2 + 1e-6))/(2*{rsw})'
bnb 0  LB    i = '(v(0,LB) + sqrt(v(0,LB)^2 + 1e-6))/(2*{rsw})'

* coil-end capacitance of the drawn core and wiring, estimated
cla LA 0 {cend}
clb LB 0 {cend}

cstore VRECT 0 1n
iload  VRECT 0 1m

.ic v(VRECT)=1.35
.tran 0.2n 6u 0 0.2n

.control
foreach r 1 3 5 10 14 20
  alterparam rsw = $r
  reset
  run
  let period  = 1/13.56e6
  let t_end   = time[length(time)-1]
  let t_start = t_end - 20*period
  meas tran vrect avg v(VRECT) from=$&t_start to=$&t_end
  echo "rsw = $r ohm: vrect = $&vrect"
  destroy all
end
.endc
.end
