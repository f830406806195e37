startup: field-on at amp, no load, LDO in regulation and reset released
* ==============================================================================
* startup.sp  Field-on to regulated output and reset release
* ==============================================================================

* heavy = 0 keeps RANGE low, as in a tag whose core is unpowered at field-on.
* heavy = 1 ties RANGE to VOUT from the start, as a tag that holds RANGE high
* through reset can do, so the IP must still start from the light range.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field on at t = 0 over 1 us
xfield LA LB 0 field amp={amp} ton=0 trise=1u

xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow=0 heavy={heavy} iload=0

.save v(VRECT) v(VOUT) v(RST_N) v(VREF)
.tran 1n 30u 0 1n

.control
run

* ready once reset is released and VOUT stays in its band to the end
let t_end     = time[length(time)-1]
let not_ready = (v(RST_N) lt 0.6) or (v(VOUT) lt 1.16) or (v(VOUT) gt 1.24)
let t_last    = vecmax(time*not_ready)

* A run that never gets ready reports its own length, a lower bound.
if t_last ge t_end
  echo "note: not ready within the run"
end
let ready_us = t_last*1e6
echo "ready_us = $&ready_us"

* waveform into the run folder for the datasheet's plot, one time column
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata startup_wave.txt v(VRECT) v(VOUT) v(RST_N)
.endc
.end
