startup_wave: field-on at 0.85 V per side, no load, light range, waveform
* ==============================================================================
* startup_wave.sp  Start-up waveform for the datasheet
* ==============================================================================

* The startup bench at 0.85 V per side with RANGE low and no load, written
* out for the datasheet's plot. The field and range are fixed in the deck
* because the run serves one figure only.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field on at t = 0 over 1 us
xfield LA LB 0 field amp=0.85 ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy=0 iload=0

.save v(VRECT) v(VOUT) v(RST_N)
.tran 1n 30u 0 1n

.control
run

* ready once reset is released and VOUT stays in its band to the end
let t_end     = time[length(time)-1]
let not_ready = (v(RST_N) lt 0.6) or (v(VOUT) lt 1.16) or (v(VOUT) gt 1.24)
let t_last    = vecmax(time*not_ready)
if t_last ge t_end
  echo "error: not ready within the run"
else
  let ready_us = t_last*1e6
  echo "ready_us = $&ready_us"
end

* waveform into the run folder, one time column
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata startup_wave.txt v(VRECT) v(VOUT) v(RST_N)
.endc
.end
