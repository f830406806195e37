* ==============================================================================
* doubler.spice  Cross-coupled CMOS doubler with gate-steered heavy segments
* ==============================================================================

* Junction areas follow 5 um fingers with 0.29 um shared diffusions.

.subckt doubler LA LB VRECT SEL SEL_B VSS

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
* met3 and met4 straps sized for 100 mA peak
rw_la    LA    la    0.1
rw_lb    LB    lb    0.1
rw_rect  rail  VRECT 0.05
rw_vss   VSS   gnd   0.05

* Coil-end straps and drain fingers, from the floorplan: a 20 um by 30 um
* met3/met4 strap and 80 drain fingers each side, about half of it to VRECT.
cw_la    la    gnd   150f
cw_lab   la    rail  100f
cw_lb    lb    gnd   150f
cw_lbb   lb    rail  100f

cw_gna   gna   gnd   20f
cw_gnb   gnb   gnd   20f
cw_gpa   gpa   gnd   60f
cw_gpb   gpb   gnd   60f

* ------------------------------------------------------------------------------
* Light segment, always on
* ------------------------------------------------------------------------------
* About 700 ohm each. A stronger segment holds the latch to a higher loop
* current and loses efficiency at 80 uA (bridge characterisation, section 3).
* The PMOS pair is long because |Vtp| of the hvt device rises by about 0.12 V
* from L = 0.15 to 0.5 at ff and 85 C, which widens the dead band where the
* thresholds fall; the width keeps its strength (light-range note).
xnla la lb gnd  gnd  sky130_fd_pr__nfet_01v8     w=2  l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xnlb lb la gnd  gnd  sky130_fd_pr__nfet_01v8     w=2  l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xpla la lb rail rail sky130_fd_pr__pfet_01v8_hvt w=48 l=0.5  nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xplb lb la rail rail sky130_fd_pr__pfet_01v8_hvt w=48 l=0.5  nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* ------------------------------------------------------------------------------
* Heavy segment
* ------------------------------------------------------------------------------
* About 14 ohm each, the best VRECT at ff_hot and 1 mA
xnha la gna gnd  gnd  sky130_fd_pr__nfet_01v8     w=100 l=0.15 nf=20  ad=14.5 as=15.95  pd=105.8  ps=116.38
xnhb lb gnb gnd  gnd  sky130_fd_pr__nfet_01v8     w=100 l=0.15 nf=20  ad=14.5 as=15.95  pd=105.8  ps=116.38
xpha la gpa rail rail sky130_fd_pr__pfet_01v8_hvt w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02
xphb lb gpb rail rail sky130_fd_pr__pfet_01v8_hvt w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02

* ------------------------------------------------------------------------------
* Gate steering
* ------------------------------------------------------------------------------
* Low-threshold gates pass the coil swing near mid-rail, where standard devices
* would both sit near threshold on a 1.2 V rail.

* NMOS gates, 0.15 pF each, through about 300 ohm
xtna_n lb  SEL   gna  gnd  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xtna_p lb  SEL_B gna  rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xtnb_n la  SEL   gnb  gnd  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xtnb_p la  SEL_B gnb  rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* PMOS gates, 1.2 pF each, through about 150 ohm
xtpa_n lb  SEL   gpa  gnd  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xtpa_p lb  SEL_B gpa  rail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtpb_n la  SEL   gpb  gnd  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xtpb_p la  SEL_B gpb  rail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* off levels in the light range
xhna gna SEL_B gnd  gnd  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnb gnb SEL_B gnd  gnd  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpa gpa SEL   rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpb gpb SEL   rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends doubler
