* ==============================================================================
* doubler.spice  Doubler of the fourth attempt, PMOS gates as ports
* ==============================================================================

* Junction areas follow 5 um fingers with 0.29 um shared diffusions. The drawn
* core's extraction carries the wiring, so no wire loads are estimated here.

.subckt doubler LA LB VRECT SEL SEL_B GA GB VSS

* ------------------------------------------------------------------------------
* Light segment, always on
* ------------------------------------------------------------------------------
* About 700 ohm each. A stronger segment holds the latch to a higher loop
* current and loses efficiency at 80 uA (bridge characterisation, section 3).
* The PMOS pair is long because |Vtp| of the hvt device rises by about 0.12 V
* from L = 0.15 to 0.5 at ff and 85 C, which widens the dead band where the
* thresholds fall; the width keeps its strength (light-range note).
xnla   LA  LB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1   ad=0.58 as=0.58   pd=4.58   ps=4.58
xnlb   LB  LA    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1   ad=0.58 as=0.58   pd=4.58   ps=4.58
xpla   LA  LB    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=48  l=0.5  nf=12  ad=6.96 as=8.12   pd=51.48  ps=60.06
xplb   LB  LA    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=48  l=0.5  nf=12  ad=6.96 as=8.12   pd=51.48  ps=60.06

* ------------------------------------------------------------------------------
* Heavy segment
* ------------------------------------------------------------------------------
* About 14 ohm each, the best VRECT at ff_hot and 1 mA
xnha   LA  gna   VSS   VSS   sky130_fd_pr__nfet_01v8     w=100 l=0.15 nf=20  ad=14.5 as=15.95  pd=105.8  ps=116.38
xnhb   LB  gnb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=100 l=0.15 nf=20  ad=14.5 as=15.95  pd=105.8  ps=116.38
xpha   LA  GA    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02
xphb   LB  GB    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02

* ------------------------------------------------------------------------------
* Gate steering
* ------------------------------------------------------------------------------
* Low-threshold gates pass the coil swing near mid-rail, where standard devices
* would both sit near threshold on a 1.2 V rail.

* NMOS gates, 0.15 pF each, through about 300 ohm
xtna_n LB  SEL   gna   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 nf=1   ad=1.16 as=1.16   pd=8.58   ps=8.58
xtna_p LB  SEL_B gna   VRECT sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2   ad=1.16 as=2.32   pd=8.58   ps=17.16
xtnb_n LA  SEL   gnb   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 nf=1   ad=1.16 as=1.16   pd=8.58   ps=8.58
xtnb_p LA  SEL_B gnb   VRECT sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2   ad=1.16 as=2.32   pd=8.58   ps=17.16

* The heavy PMOS gates (GA, GB, 1.2 pF each) are driven from heavy_gate,
* which turns them on from the opposite coil end and, in the active heavy
* range, off from a comparator of the own coil end against VRECT.

* off levels in the light range
xhna   gna SEL_B VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1   ad=0.29 as=0.29   pd=2.58   ps=2.58
xhnb   gnb SEL_B VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1   ad=0.29 as=0.29   pd=2.58   ps=2.58

.ends doubler
