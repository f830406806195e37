* ==============================================================================
* tag.inc  Tag core seen from the front end: RANGE, reset and load
* ==============================================================================

* RANGE is driven by a buffer on VOUT behind 1 kohm with 10 ns edges, so it
* never drives the pin above VOUT. RST_N drives the tag's reset inverter.
* follow = 0: RANGE at heavy from the start, load iload ramped in at tload and
*             out at tload_off, 1 us edges.
* follow = 1: the tag waits for reset release, sets RANGE at heavy 0.5 us
*             later and ramps iload in over the next 1 us; it drops both
*             again at the same rate when reset asserts.
* hold = 1:   with follow = 1, RANGE stays at heavy through reset, as a tag
*             whose RANGE register is not cleared by reset.

.subckt tag VOUT RANGE RST_N VSS params: follow=0 heavy=0 iload=0 tload=0 tload_off=1 hold=0

* reset input of the tag
xrst RST_N VSS VSS VOUT VOUT rst_b sky130_fd_sc_hd__inv_1

* time since release, 1 V/us, held between 0 and 2. The edges are smooth so
* that the operating point is defined: arm rests at 2 when released, else 0.
barm VSS arm i = '1u*tanh((2*0.5*(1 + tanh((v(RST_N) - 0.5*v(VOUT))/0.02))
+                          *0.5*(1 + tanh((v(VOUT) - 0.8)/0.02)) - v(arm))/0.02)'
carm arm VSS 1p
rarm arm VSS 1G

* range command, 10 ns edges
bsel_cmd sel_cmd VSS v = 'heavy*(follow > 0.5 && hold < 0.5 ? 0.5*(1 + tanh((v(arm) - 0.5)/0.02)) : 1)'
rsel     sel_cmd sel 10k
csel     sel     VSS 1p

* RANGE buffer
brange rdrv VSS v = 'v(VOUT)*v(sel)'
rrange rdrv RANGE 1k

* load current, with 0.2 V of compliance as a real sink has
bload VOUT VSS i = 'iload*min(max(v(VOUT)/0.2, 0), 1)*(follow > 0.5
+                  ? min(max(v(arm) - 1, 0), 1)
+                  : min(max((time-tload)/1u, 0), 1) - min(max((time-tload_off)/1u, 0), 1))'

.ends tag
