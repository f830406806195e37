limiter_carrier: limiter loop margin at the carrier by tone injection
* ==============================================================================
* limiter_carrier.sp  Limiter loop margin through the field and bridge
* ==============================================================================

* The front end below is circuits/gratwin.spice with one change: the limiter
* is placed as its two halves, and the supply of the sense half (divider,
* amplifier and fast device) is fed from VRECT through the injection source.
* Keep it equal to the top cell in every other line.
*
* The source sits where the impedance towards VRECT (the 1 nF, 59 ohm at the
* lowest tone and 1 ohm at the highest) is well below the impedance into the
* sense half (a few hundred ohm, estimated), so -V(VRECT)/V(SENSE) at a tone
* is the loop gain. Nine tones run together.
* Each is an integer number of cycles in a window of 30 carrier periods, and
* no tone lies on another's carrier sideband (bins differ modulo 30 and are not
* mirrors), so each tone's Fourier integral over a Hann window sees only that
* tone. Every tone is at least 6 bins from a carrier harmonic, because the
* harmonics of the ripple still drift a little and leak into nearby bins.
* The crossover is interpolated in log frequency between the two tones around
* the last fall of the magnitude through 1.

.include benches/field.inc
.include benches/tag.inc

* ------------------------------------------------------------------------------
* Front end, limiter sense supply opened
* ------------------------------------------------------------------------------
.subckt gratwin_opened LA LB VRECT VOUT VREF RANGE RST_N VSS SENSE

xdoubler  LA LB rect SEL SEL_B VSS doubler
xrange    RANGE RST_N VOUT VRECT SEL SEL_B VSS range_shift
vrect_meter rect VRECT 0

xstorage  VRECT VSS storage
xsense    SENSE VREF gate VSS limiter_sense
xshunt    VRECT gate LA LB VSS limiter_shunt

xpor      VRECT VREF VOUT IBP DROP RST_N VSS por
xldo      VRECT VREF IBA VOUT DROP VSS ldo
xvout_cap VOUT VSS vout_cap
xbias     VRECT VREF IBP IBA VSS bias

cw_la    LA    VSS 1p
cw_lb    LB    VSS 1p
cw_vout  VOUT  VSS 0.2p
cw_rst   RST_N VSS 20f
cw_range RANGE VSS 20f

.ends gratwin_opened

* ------------------------------------------------------------------------------
* Field points and windows
* ------------------------------------------------------------------------------
* The heavy range waits for reset release, which comes at about 12 us at
* ss_cold.
.param amp_onset  = 1.3
.param amp_full   = 2.0
.param carrier    = 13.56e6
.param window     = {30/carrier}
.param onset_from = {4u + 9.5u*heavy}
.param full_ramp  = {onset_from + window + 0.1u}
.param full_from  = {full_ramp + 3.2u}
.param stop_at    = {full_from + window + 10n}
.param tone_amp   = 2m

.csparam in_heavy   = {heavy}
.csparam onset_from = {onset_from}
.csparam full_from  = {full_from}
.csparam window     = {window}
.csparam carrier    = {carrier}
.csparam stop_at    = {stop_at}

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp_onset} ton=0 trise=1u amp2={amp_full} tstep={full_ramp} tstep_rise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 SENSE gratwin_opened
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

* tone bins of carrier/30: 6 18 39 68 109 163 226 290 353
binj SENSE VRECT v = 'tone_amp*(sin(2*pi*6*carrier/30*time) + sin(2*pi*18*carrier/30*time)
+                  + sin(2*pi*39*carrier/30*time)  + sin(2*pi*68*carrier/30*time)
+                  + sin(2*pi*109*carrier/30*time) + sin(2*pi*163*carrier/30*time)
+                  + sin(2*pi*226*carrier/30*time) + sin(2*pi*290*carrier/30*time)
+                  + sin(2*pi*353*carrier/30*time))'

* An unpowered limiter makes the sign-off netlist the cell that holds both
* halves. All its pins are grounded, so it carries no current.
xunused 0 0 0 0 0 limiter

.save v(VRECT) v(SENSE) v(RST_N) v(xtop.sel) i(v.xtop.vrect_meter)

.control
tran 0.5n $&stop_at 0 0.5n

* ------------------------------------------------------------------------------
* Range check
* ------------------------------------------------------------------------------
let heavy_now = (v(RST_N) gt 0.6) * (v(xtop.sel) gt 0.5*v(VRECT))
let t_last_light = vecmax(time*(1 - heavy_now))
let t_first_heavy = vecmin(time + 1*(1 - heavy_now))
let range_ok = 1
if in_heavy > 0.5
  let t_held = onset_from - 0.5u
  if t_last_light > t_held
    echo "error: not in the heavy range from $&t_held s (last light sample at $&t_last_light s)"
    let range_ok = 0
  end
else
  if t_first_heavy < 1
    echo "error: left the light range at $&t_first_heavy s"
    let range_ok = 0
  end
end

* ------------------------------------------------------------------------------
* Loop gain at each tone, both field points
* ------------------------------------------------------------------------------
compose bins values 6 18 39 68 109 163 226 290 353
let tones = length(bins)
let loop_mag = vector(tones)*0
let loop_deg = vector(tones)*0
let loop_unw = vector(tones)*0

let point = 0
while point < 2 & range_ok > 0.5
  if point < 0.5
    let t_from = onset_from
  else
    let t_from = full_from
  end
  let t_to = t_from + window

  * clamp current, the doubler's output less the other blocks' few uA
  let i_rect = -1
  let v_mean = -1
  meas tran i_rect avg i(v.xtop.vrect_meter) from=$&t_from to=$&t_to
  meas tran v_mean avg v(VRECT)              from=$&t_from to=$&t_to
  let clamp_ma = i_rect*1e3

  * Fourier integrals over the Hann window
  let hann = 0.5*(1 - cos(2*pi*(time - t_from)/window))
  let i = 0
  while i < tones
    let f = bins[i]*carrier/30
    let c = hann*cos(2*pi*f*time)
    let s = hann*sin(2*pi*f*time)
    let xc = v(SENSE)*c
    let xs = v(SENSE)*s
    let yc = v(VRECT)*c
    let ys = v(VRECT)*s
    meas tran x_re integ xc from=$&t_from to=$&t_to
    meas tran x_im integ xs from=$&t_from to=$&t_to
    meas tran y_re integ yc from=$&t_from to=$&t_to
    meas tran y_im integ ys from=$&t_from to=$&t_to
    let gain = -(y_re - j(y_im))/(x_re - j(x_im))
    let loop_mag[i] = mag(gain)
    let loop_deg[i] = 180/pi*cph(gain)
    let i = i + 1
  end

  * Phase unwrapped downwards from the highest tone, taken as a lag of 0 to
  * 360 deg. The lowest tones sit where the loop gain is large and the sense
  * node keeps almost nothing of them, so their phase is no reference.
  let top = tones - 1
  let loop_unw[top] = loop_deg[top]
  if loop_deg[top] > 0
    let loop_unw[top] = loop_deg[top] - 360
  end
  let i = top - 1
  while i >= 0
    let jump = loop_deg[i] - loop_unw[i+1]
    while jump > 180
      let jump = jump - 360
    end
    while jump < -180
      let jump = jump + 360
    end
    let loop_unw[i] = loop_unw[i+1] + jump
    let i = i - 1
  end

  * last fall through unity
  let k = -1
  let i = 0
  while i < tones - 1
    if loop_mag[i] >= 1 & loop_mag[i+1] < 1
      let k = i
    end
    let i = i + 1
  end

  if point < 0.5
    set point_name = "onset"
  else
    set point_name = "full field"
  end
  if i_rect < 0.2m
    echo "error: $point_name point, the limiter is not clamping ($&clamp_ma mA out of the doubler)"
  else
    if k < 0 | loop_mag[tones-1] >= 1
      echo "error: $point_name point, no crossover among the tones"
    else
      let f_a = bins[k]*carrier/30
      let f_b = bins[k+1]*carrier/30
      let u = ln(loop_mag[k])/(ln(loop_mag[k]) - ln(loop_mag[k+1]))
      let f_cross = exp(ln(f_a) + u*(ln(f_b) - ln(f_a)))
      let deg_cross = loop_unw[k] + u*(loop_unw[k+1] - loop_unw[k])
      let phase_margin = 180 + deg_cross
      let f_mhz = f_cross/1e6
      if deg_cross > 0
        echo "error: $point_name point, phase lead of $&deg_cross deg at the crossover"
      else
        echo "note: $point_name point, VRECT $&v_mean V, $&clamp_ma mA, crossover $&f_mhz MHz"
        echo "phase_margin = $&phase_margin"
      end
    end
  end

  let i = 0
  while i < tones
    let f_mhz = bins[i]*carrier/30e6
    let m = loop_mag[i]
    let d = loop_unw[i]
    echo "note: $point_name point, tone $&f_mhz MHz, loop gain $&m at $&d deg"
    let i = i + 1
  end

  let point = point + 1
end
.endc
.end
