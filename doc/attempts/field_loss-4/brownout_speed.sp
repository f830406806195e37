brownout_speed: VOUT brown-out detector response to VOUT falling at 1 V/us
* ==============================================================================
* brownout_speed.sp  Fourth field_loss attempt: brown-out response at 1 V/us
* ==============================================================================

* VRECT starts at 1.40 V, above the POR's release, so the operating point
* finds reset released, and settles at 1.30 V from 1 us, above the falling
* threshold, so only the VOUT detector can assert reset. The reference
* divider's taps take about 3 us to settle after that step. VOUT falls from
* 1.20 V at 1 V/us from 10 us, returns, and then falls again at 5 mV/us from
* 1.16 V, which gives the detector's static trip point within 0.2 mV. SEL is
* heavy times VRECT.

.include benches/tag.inc

* rectified node through 10 ohm
vsup sup 0 pwl(0 1.40 0.5u 1.40 1u 1.30)
rsup sup VRECT 10

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* VOUT from a source behind 10 ohm, 100 pF inside
vout_src vout_s 0 pwl(0 1.2 10u 1.2 10.2u 1.0 11u 1.0 11.2u 1.16 12u 1.16 24u 1.10)
rvout    vout_s VOUT 10
xvout_cap VOUT 0 vout_cap

* dropout flag low, range select behind 1 kohm
vdrop drop_s 0 0
rdrop drop_s DROP 1k
vsel  sel_s 0 {heavy*1.30}
rsel  sel_s SEL 1k

xbias VRECT VREF IBP IBA 0 bias
xpor  VRECT VREF VOUT IBP DROP SEL RST_N 0 por

* the tag's reset inverter
xtag VOUT RANGE RST_N 0 tag follow=0 heavy=0 iload=0
cw_rst RST_N 0 20f

.save v(VOUT) v(RST_N) v(VRECT) v(xpor.bo_ok)
.tran 1n 24u 0 2n

.control
run

let margin = v(RST_N) - 0.5*v(VOUT)
let before = (time gt 9u) and (time lt 10u)
let held   = vecmin(margin + 10*(1 - before))
if held le 0
  echo "error: reset was not released and settled before the VOUT ramp"
else
  * static trip point on the slow ramp
  let trip_v = -1
  meas tran t_trip when v(xpor.bo_ok)=0.65 fall=LAST
  meas tran trip_v find v(VOUT) at=t_trip
  if trip_v lt 1.10 | t_trip lt 12u
    echo "error: the detector did not trip on the slow ramp"
  else
    * response on the fast ramp
    let t_cross  = -1
    let t_assert = -1
    meas tran t_cross  when v(VOUT)=$&trip_v fall=1
    meas tran t_assert when v(RST_N)=0.6 fall=1
    if t_cross lt 10u | t_assert lt t_cross | t_assert gt 10.2u
      echo "error: reset did not assert on the fast ramp"
    else
      let response_ns = (t_assert - t_cross)*1e9
      meas tran vout_assert find v(VOUT) at=$&t_assert
      echo "trip_v = $&trip_v"
      echo "response_ns = $&response_ns"
      echo "vout_at_assert = $&vout_assert"
    end
  end
end
.endc
.end
