* ==============================================================================
* heavy_gate_opposite.spice  Attempt variant with comparator turn-off only
* ==============================================================================

* The heavy PMOS of each side turns on from the opposite coil end, as in the
* latched bridge. Above about 0.2 mA of load a common-gate comparator of the
* own coil end against VRECT is meant to turn it off before the current
* reverses, and a latch holds it off until the own coil end has fallen. The
* bridge still commutes at once when the PMOS turns off, so it does not stop
* latching (fourth rect_voltage attempt). The comparator arms only once the coil end has risen above its
* threshold, because a turn-off armed from the start of the half period
* would fire before conduction begins.

* ------------------------------------------------------------------------------
* Logic gates, VRECT domain
* ------------------------------------------------------------------------------

.subckt heavy_gate_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends heavy_gate_inv

.subckt heavy_gate_nand A B Y VDD VSS
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends heavy_gate_nand

.subckt heavy_gate_nor A B Y VDD VSS
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb Y   B mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends heavy_gate_nor

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------
* OWN is the coil end that the PMOS drains, OPP the one that turns it on.

.subckt heavy_gate_side OWN OPP VRECT SEL_B ENG_B NB G VSS

* Common-gate comparator. The reference diode and the input device share a
* gate, so the input carries the sink current when OWN equals VRECT; the
* input sink is 25% larger, so raw rises only with OWN some 20 mV above VRECT.
xcmp_ref cg  cg VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=23.48
xcmp_in  raw cg OWN   VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=23.48
xsnk_ref cg  NB VSS   VSS   sky130_fd_pr__nfet_01v8 w=20 l=1   nf=4 ad=2.90 as=4.35 pd=22.32 ps=27.48
xsnk_in  raw NB VSS   VSS   sky130_fd_pr__nfet_01v8 w=24 l=1   nf=4 ad=3.48 as=5.22 pd=26.48 ps=32.22

* comparator output and coil-end level
xinv_raw raw   cmp_b VRECT VSS heavy_gate_inv
xinv_cmp cmp_b cmp   VRECT VSS heavy_gate_inv
xinv_low OWN   low   VRECT VSS heavy_gate_inv

* reset while the own coil end is low or the comparator is not engaged
xnor_rst low   ENG_B rst_b VRECT VSS heavy_gate_nor
xinv_rst rst_b rst   VRECT VSS heavy_gate_inv

* arm latch, set once OWN has risen past the threshold
xnor_arm rst   arm_b arm   VRECT VSS heavy_gate_nor
xnor_amb cmp   arm   arm_b VRECT VSS heavy_gate_nor

* off latch, set when an armed comparator falls
xnand_set arm   cmp_b set_b VRECT VSS heavy_gate_nand
xnand_off set_b off_b off   VRECT VSS heavy_gate_nand
xnand_ofb rst_b off   off_b VRECT VSS heavy_gate_nand

* on_g is high only in the heavy range with the latch clear
xnor_on  off  SEL_B on_g VRECT VSS heavy_gate_nor
xinv_on  on_g on_b VRECT VSS heavy_gate_inv

* Turn-on from the opposite coil end, 0.2 ns into the 1.2 pF gate
xtg_n OPP on_g G VSS   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xtg_p OPP on_b G VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Turn-off, about 1 ns from VSS to VRECT on 1.2 pF
xoff  G   on_g VRECT VRECT sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.64 pd=27.48 ps=34.32

.ends heavy_gate_side

* ------------------------------------------------------------------------------
* Heavy gate drive, both sides
* ------------------------------------------------------------------------------

.subckt heavy_gate LA LB VRECT SEL SEL_B IBC ILOAD GA GB VSS

* IBC (1 uA) flows only in the heavy range
xbias_in  IBC   IBC   ibc_s VSS   sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_sw  ibc_s SEL   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load sense. ILOAD sinks 1/800 of the LDO's load, 1.25 uA at 1 mA; a
* quarter of IBC pulls it up, so the comparators engage near 0.2 mA.
xref_snk  pref  IBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_dio  pref  pref  VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_src  ILOAD pref  VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_load ILOAD  loaded VRECT VSS heavy_gate_inv
xinv_lite loaded light  VRECT VSS heavy_gate_inv
xnor_eng  light SEL_B eng   VRECT VSS heavy_gate_nor
xinv_eng  eng   ENG_B VRECT VSS heavy_gate_inv

* Comparator sinks mirror IBC eight and ten times, only while engaged
xnb_pass  nb    eng   IBC   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_off   nb    ENG_B VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xside_a LA LB VRECT SEL_B ENG_B nb GA VSS heavy_gate_side
xside_b LB LA VRECT SEL_B ENG_B nb GB VSS heavy_gate_side

.ends heavy_gate
