* ==============================================================================
* heavy_gate.spice  Attempt variant with comparator turn-on and turn-off
* ==============================================================================

* Below the engagement load, and whenever the comparators are unbiased, each
* heavy PMOS gate follows the opposite coil end, as in the latched bridge.
* Engaged, the gate still takes its low level from the opposite coil end, but
* only while the own coil end is above VRECT: a common-gate comparator opens
* the transmission gate as the coil end rises past VRECT and closes it before
* the current reverses, and a latch then holds the PMOS off until the coil end
* has fallen. A bridge whose incoming PMOS turns on from the opposite coil end
* alone commutes the moment the outgoing one turns off, and its coil ends stay
* a square wave.

* ------------------------------------------------------------------------------
* Logic gates, VRECT domain
* ------------------------------------------------------------------------------
* Low-threshold devices, because standard PMOS barely switch on 1.2 V at ss
* and -40 C.

.subckt heavy_gate_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends heavy_gate_inv

.subckt heavy_gate_nand A B Y VDD VSS
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y   A mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends heavy_gate_nand

.subckt heavy_gate_nand3 A B C Y VDD VSS
xpa Y    A VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y    B VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc Y    C VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y    A mid1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc mid2 C VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends heavy_gate_nand3

.subckt heavy_gate_nor A B Y VDD VSS
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb Y   B mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends heavy_gate_nor

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------
* OWN is the coil end that the PMOS drains, OPP the one that drives its gate.
* CG is the comparator reference, shared by both sides.

.subckt heavy_gate_side OWN OPP VRECT CG NB ENG LATCHED_B G VSS

* Common-gate inputs. Each carries the reference current with OWN at VRECT.
* The turn-on input has an equal sink and rises as OWN passes VRECT; the
* turn-off input has a 30% larger sink, so it falls while the current is
* still forward, about its delay ahead of the reversal.
xon_in   raw   CG  OWN   VRECT sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16  ps=11.74
xon_snk  raw   NB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=8.5 l=0.5 nf=2 ad=1.23 as=2.47 pd=9.66 ps=12.24
xoff_in  rawo  CG  OWN   VRECT sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16  ps=11.74
xoff_snk rawo  NB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=13 l=0.5  nf=2 ad=1.89 as=3.77 pd=14.16 ps=17.54

* comparator outputs and coil-end level
xinv_raw raw    cmp_b  VRECT VSS heavy_gate_inv
xinv_cmp cmp_b  cmp    VRECT VSS heavy_gate_inv
xinv_rwo rawo   cmpo_b VRECT VSS heavy_gate_inv
xinv_cmo cmpo_b cmpo   VRECT VSS heavy_gate_inv
xinv_low OWN    low    VRECT VSS heavy_gate_inv

* Reset while the own coil end is low or the comparator is not engaged
xinv_eng ENG   eng_b VRECT VSS heavy_gate_inv
xnor_rst low   eng_b rst_b VRECT VSS heavy_gate_nor
xinv_rst rst_b rst   VRECT VSS heavy_gate_inv

* Arm latch, set once the turn-off comparator has stayed high for about 3 ns. The
* blanking keeps the overshoot of a coil end at commutation, which lasts
* under 2 ns, from arming the latch that would then hold the PMOS off
* through its own conduction.
xdly_p   dly_b cmpo  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdly_n   dly_b cmpo  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdly_c   dly_b VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnor_set cmpo_b dly_b arm_s VRECT VSS heavy_gate_nor
xnor_arm rst   arm_b arm   VRECT VSS heavy_gate_nor
xnor_amb arm_s arm   arm_b VRECT VSS heavy_gate_nor

* off latch, set when the armed turn-off comparator falls
xnand_set arm   cmpo_b set_b VRECT VSS heavy_gate_nand
xnand_off set_b off_b off   VRECT VSS heavy_gate_nand
xnand_ofb rst_b off   off_b VRECT VSS heavy_gate_nand

* on_g = latched range, or engaged with the comparator high and no off
xnand_act ENG cmp off_b act_b VRECT VSS heavy_gate_nand3
xpon_a    on_g act_b     VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon_b    on_g LATCHED_B VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnon_a    on_g act_b     on_m  VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnon_b    on_m LATCHED_B VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_on   on_g on_b VRECT VSS heavy_gate_inv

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
xbias_in  IBC   IBC   ibc_s VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbias_sw  ibc_s SEL   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load sense. ILOAD sinks 1/800 of the LDO's load, 1.25 uA at 1 mA; a
* quarter of IBC pulls it up, so the comparators engage near 0.2 mA.
xref_snk  pref  IBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xref_dio  pref  pref  VRECT VRECT sky130_fd_pr__pfet_01v8 w=1   l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_src  ILOAD pref  VRECT VRECT sky130_fd_pr__pfet_01v8 w=1   l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_load ILOAD  loaded VRECT VSS heavy_gate_inv
xinv_lite loaded light  VRECT VSS heavy_gate_inv
xnor_eng  light  SEL_B  eng   VRECT VSS heavy_gate_nor

* latched heavy range, SEL high and not engaged
xinv_engb eng    eng_b  VRECT VSS heavy_gate_inv
xnand_lat SEL    eng_b  latched_b VRECT VSS heavy_gate_nand

* Comparator sinks mirror IBC 20 and 24 times, only while engaged
xnb_pass  nb    eng   IBC   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_off   nb    eng_b VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shared comparator reference, 20 uA
xcmp_ref  cg    cg    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16  ps=11.74
xsnk_ref  cg    nb    VSS   VSS   sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.90 pd=11.16 ps=13.74

* The coil ends swing the input sources by 1.7 V and the raw nodes kick the
* sink gates, so both bias nodes are held by MIM capacitors: cg to VRECT,
* which it must follow, and nb to VSS.
xcg_cap   cg    VRECT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnb_cap   nb    VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

xside_a LA LB VRECT cg nb eng latched_b GA VSS heavy_gate_side
xside_b LB LA VRECT cg nb eng latched_b GB VSS heavy_gate_side

.ends heavy_gate
