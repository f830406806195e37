por: release and assert points of the power-on reset on a slow VRECT ramp
* ==============================================================================
* por.sp  POR release and hysteresis on a slow VRECT ramp
* ==============================================================================

* VRECT rises fast to 1.20 V, then at 1 mV/us to 1.42 V, and falls fast to
* 1.28 V, then at 1 mV/us to 1.06 V. The release delay of about 3 us so adds
* about 3 mV to the release point. Bias, LDO and its capacitor are present,
* and the LDO is unloaded.

.include benches/tag.inc

* rectified node through 10 ohm
vsup sup 0 pwl(0 0 10u 1.20 230u 1.42 235u 1.60 245u 1.60 255u 1.28 475u 1.06 480u 0)
rsup sup VRECT 10

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xbias     VRECT VREF IBP IBA 0 bias
xldo      VRECT VREF IBA VOUT DROP 0 ldo
xvout_cap VOUT 0 vout_cap
xpor      VRECT VREF VOUT IBP DROP RST_N 0 por

* the tag's reset inverter, no load
xtag VOUT RANGE RST_N 0 tag follow=0 heavy=0 iload=0
cw_rst RST_N 0 20f

.save v(VRECT) v(RST_N) v(VOUT)
.tran 20n 480u 0 200n

.control
run
let t_release = -1
let t_assert  = -1
meas tran t_release when v(RST_N)=0.6 rise=1
meas tran t_assert  when v(RST_N)=0.6 fall=1
if t_release < 0 | t_assert < t_release
  echo "error: reset did not release and assert once each"
else
  let release_v = -1
  let assert_v  = -1
  meas tran release_v find v(VRECT) at=$&t_release
  meas tran assert_v  find v(VRECT) at=$&t_assert
  if release_v < 0 | assert_v < 0
    echo "error: threshold voltages not measured"
  else
    let hysteresis_v = release_v - assert_v
    echo "release_v = $&release_v"
    echo "hysteresis_v = $&hysteresis_v"
  end
end
.endc
.end
