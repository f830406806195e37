* ==============================================================================
* settled.inc  Front end behind the field, started settled at its loaded level
* ==============================================================================

* The including deck sets iload, vstart, follow and the field's change (amp2,
* tstep, tback; amp2 = -1 holds the field at amp), and signoff sets amp and
* heavy. follow = 0 holds the tag's load and RANGE whatever reset does; with
* follow = 1 the tag drops both when reset asserts, as a real tag does.

.include circuits/gratwin.spice
.include benches/field.inc
.include benches/tag.inc

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* reference behind 10 kohm
vref_src vref_s 0 {vref}
rvref    vref_s VREF 10k

* field and input-current meter
xfield  fa fb 0 field amp={amp} ton=0 trise=0.1u amp2={amp2} tstep={tstep} tback={tback} tstep_rise=1u
vin_a   fa LA 0
vin_b   fb LB 0

* The load is present from t = 0, so the operating point holds it.
xtop LA LB VRECT VOUT VREF RANGE RST_N 0 gratwin
xtag VOUT RANGE RST_N 0 tag follow={follow} heavy={heavy} iload={iload} tload=-1u tload_off=1

* reverse current, VRECT back into the bridge
brev rev 0 v = 'max(-i(v.xtop.vrect_meter), 0)'

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The operating point is solved with VRECT held at vstart, near its loaded
* level, and the LDO's loop closed, so its pass gate and amplifier start at
* their regulating values with the load present. Three latches are pinned
* in the state that the run measures, because the solver otherwise wanders
* between their states and either fails or lands in the wrong one: the
* bridge (LB high, which the first half-cycle of the field flips with the
* least disturbance), the POR's comparator (above its threshold) and its
* release delay (expired). Left free, the bridge took its symmetric state
* with all four switches on and discharged VRECT by 0.2 V within 50 ns.
* The tag's release timer is pinned at its released value too, because its
* saturated tanh stalled the solver in one of the first 15 mismatch samples.
.ic v(VRECT)={vstart} v(LA)=0 v(LB)={vstart}
.ic v(xtop.xpor.comp_b)=0 v(xtop.xpor.timer)={vstart} v(xtag.arm)=2

