regulation: LDO output at no load and at the range limit, with 1 us edges
* ==============================================================================
* regulation.sp  Load regulation and step response at the field amplitude
* ==============================================================================

* Copy for the fourth field_loss attempt: the same testbench on this
* folder's top cell, whose POR takes SEL.

* Field-on at t = 0 in the light range. RANGE follows heavy, and the IP holds
* the light range until reset releases. The range's limit (1 mA heavy, 50 uA
* light) ramps in at 18 us and out at 24 us, with 1 us edges.

.include doc/attempts/field_loss-4/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp} ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload={50u + 950u*heavy} tload=18u tload_off=24u

.save v(VRECT) v(VOUT) v(RST_N)
.tran 1n 29u 0 1n

.control
run

* first release
let released  = v(RST_N) gt 0.6
let t_release = vecmin(time + 1*(1 - released))
if t_release gt 16u
  echo "error: reset not released by 16 us, so the load would meet an IP in reset"
else
  meas tran vout_idle  avg v(VOUT)  from=16.5u to=18u
  meas tran vout_full  avg v(VOUT)  from=22u   to=24u
  meas tran vrect_full avg v(VRECT) from=22u   to=24u
  meas tran vout_min   min v(VOUT)  from=18u   to=29u
  meas tran vout_max   max v(VOUT)  from=18u   to=29u
  let t_held = t_release + 1u
  meas tran rst_n_min  min v(RST_N) from=$&t_held to=29u

  echo "vout = $&vout_idle"
  echo "vout = $&vout_full"
  echo "vout_min = $&vout_min"
  echo "vout_max = $&vout_max"
  echo "vrect_loaded = $&vrect_full"
  echo "rst_n_min = $&rst_n_min"
end
.endc
.end
