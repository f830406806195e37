limiter_carrier: limiter loop margin at the carrier by tone injection
* ==============================================================================
* limiter_carrier.sp  Limiter loop margin through the field and bridge
* ==============================================================================

* The front end is the top cell itself. The limiter's sense half (divider,
* amplifier and fast device) takes VRECT through its own 0 V source, which
* the control section turns into the injection source by giving it a
* piecewise-linear waveform of the tones.
*
* The source sits where the impedance towards VRECT (the 1 nF, 59 ohm at the
* lowest tone and 1 ohm at the highest) is well below the impedance into the
* sense half (a few hundred ohm, estimated), so -V(VRECT)/V(SENSE) at a tone
* is the loop gain, SENSE being the sense half's supply. Nine tones run
* together.
* Each is an integer number of cycles in a window of 30 carrier periods, and
* no tone lies on another's carrier sideband (bins differ modulo 30 and are not
* mirrors), so each tone's Fourier integral over a Hann window sees only that
* tone. Every tone is at least 6 bins from a carrier harmonic, because the
* harmonics of the ripple still drift a little and leak into nearby bins.
* The crossover is interpolated in log frequency between the two tones around
* the last fall of the magnitude through 1.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* ------------------------------------------------------------------------------
* Field points and windows
* ------------------------------------------------------------------------------
* The heavy range waits for reset release, which comes at about 12 us at
* ss_cold.
.param amp_onset   = 1.3
.param amp_full    = 2.0
.param carrier     = 13.56e6
.param window      = {30/carrier}
.param onset_from  = {6u + 7.5u*heavy}
.param full_ramp   = {onset_from + window + 0.1u}
.param full_from   = {full_ramp + 3.2u}
.param stop_at     = {full_from + window + 10n}
.param tone_amp    = 2m
.param inject_step = 0.25n

.csparam in_heavy    = {heavy}
.csparam onset_from  = {onset_from}
.csparam full_from   = {full_from}
.csparam window      = {window}
.csparam carrier     = {carrier}
.csparam stop_at     = {stop_at}
.csparam tone_amp    = {tone_amp}
.csparam inject_step = {inject_step}

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

xfield LA LB 0 field amp={amp_onset} ton=0 trise=1u amp2={amp_full} tstep={full_ramp} tstep_rise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(xtop.xlimiter.sense_supply) v(RST_N) v(xtop.sel) i(v.xtop.vrect_meter)
.save v(LA) v(xtop.xlimiter.xshunt.coil_a)

.control

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* tone bins of carrier/30: 2 3 6 18 39 68 109 163 226 290 353. The sense supply
* sits at VRECT less the source's voltage, so the tones go in negated. Points
* every inject_step, 25 a period of the highest tone. Each point is a
* breakpoint, after which the solver takes a first-order step; at 1 ns the
* margin read about 1 deg high (benches note, section 13).
let n_points = floor(stop_at/inject_step) + 2
let index    = vector(2*n_points)
let point_no = floor(index/2)
let is_value = index - 2*point_no
let t_point  = point_no*inject_step
let f_bin    = carrier/30
compose inject_bins values 2 3 6 18 39 68 109 163 226 290 353
let injection = 0*t_point
let i = 0
while i < length(inject_bins)
  let injection = injection - tone_amp*sin(2*pi*inject_bins[i]*f_bin*t_point)
  let i = i + 1
end
let waveform = t_point*(1 - is_value) + injection*is_value
alter @v.xtop.xlimiter.vsense_supply[pwl] = waveform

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
compose bins values 2 3 6 18 39 68 109 163 226 290 353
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

  * Clamp current: the doubler's output, less the other blocks' few uA, and
  * the coil shunt's current, read across its 0.2 ohm drain strap, which
  * never reaches the doubler's output.
  let i_rect = -1
  let i_coil = -1
  let v_mean = -1
  let coil_abs = abs(v(LA) - v(xtop.xlimiter.xshunt.coil_a))/0.2
  meas tran i_rect avg i(v.xtop.vrect_meter) from=$&t_from to=$&t_to
  meas tran i_coil avg coil_abs              from=$&t_from to=$&t_to
  meas tran v_mean avg v(VRECT)              from=$&t_from to=$&t_to
  let i_clamp  = i_rect + i_coil
  let clamp_ma = i_clamp*1e3

  * Fourier integrals over the Hann window
  let hann = 0.5*(1 - cos(2*pi*(time - t_from)/window))
  let i = 0
  while i < tones
    let f = bins[i]*carrier/30
    let c = hann*cos(2*pi*f*time)
    let s = hann*sin(2*pi*f*time)
    let xc = v(xtop.xlimiter.sense_supply)*c
    let xs = v(xtop.xlimiter.sense_supply)*s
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
  if i_rect < 0 | i_coil < 0 | i_clamp < 0.2m
    echo "error: $point_name point, the limiter is not clamping ($&clamp_ma mA out of the doubler and through the coil shunt)"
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
