* ==============================================================================
* limiter.spice  Shunt limiter on the rectified node and coil ends
* ==============================================================================

* The sense and shunt halves are separate so that a testbench can open the
* loop at the shunt gate.

.subckt limiter_sense VRECT VREF GATE VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* A VREF-gated stack and a 12 Mohm resistor feed the PMOS diode. The
* resistor alone keeps the coarse path biased while VREF is absent.
xbias_p bias_p bias_p VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ two units, each leg takes half
xrbias1 bias_p rbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=3000  $ 12 Mohm in four strips
xrbias2 rbias1 rbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=3000
xrbias3 rbias2 rbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=3000
xrbias4 rbias3 VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=3000
xvstack1   bias_p   VREF   vstack1  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VREF-gated stack, on as soon as VREF is
xvstack2   vstack1  VREF   vstack2  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack3   vstack2  VREF   vstack3  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack4   vstack3  VREF   vstack4  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack5   vstack4  VREF   vstack5  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack6   vstack5  VREF   vstack6  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack7   vstack6  VREF   vstack7  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack8   vstack7  VREF   vstack8  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack9   vstack8  VREF   vstack9  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack10  vstack9  VREF   vstack10 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack11  vstack10 VREF   vstack11 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack12  vstack11 VREF   vstack12 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack13  vstack12 VREF   vstack13 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack14  vstack13 VREF   vstack14 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack15  vstack14 VREF   vstack15 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvstack16  vstack15 VREF   VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_p    bias_n   bias_p VRECT    VRECT sky130_fd_pr__pfet_01v8 w=1    l=2  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ tail reference, 80 nA at 1.55 V
xbias_n    bias_n   bias_n VSS      VSS   sky130_fd_pr__nfet_01v8 w=1    l=2  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ long, for mirror accuracy
xcoarse_p1 coarse_s bias_p VRECT    VRECT sky130_fd_pr__pfet_01v8 w=1    l=2  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stack of two, a quarter of the tail
xcoarse_p2 coarse   bias_p coarse_s VRECT sky130_fd_pr__pfet_01v8 w=1    l=2  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcoarse    coarse   coarse VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.55 to 0.75 V, well below VREF

* ------------------------------------------------------------------------------
* Sense divider
* ------------------------------------------------------------------------------
* Ratio 0.70, so the loop holds VRECT near 1.72 V. The capacitors match
* the resistor ratio and keep the tap fast on a field step.
xrtop1 VRECT top   VSS sky130_fd_pr__res_high_po w=0.35 l=2100  $ 4.2 Mohm upper arm
xrtop2 top   sense VSS sky130_fd_pr__res_high_po w=0.35 l=2100
xrbot1 sense bot1  VSS sky130_fd_pr__res_high_po w=0.35 l=3250  $ 9.75 Mohm lower arm
xrbot2 bot1  bot2  VSS sky130_fd_pr__res_high_po w=0.35 l=3250
xrbot3 bot2  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=3250
xctop VRECT sense sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF, 2.3 times the lower cap
xcbot sense VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF

* ------------------------------------------------------------------------------
* Error stage
* ------------------------------------------------------------------------------
* The coarse input takes over the reference side while VREF is absent, so
* the clamp then sits lower than with VREF.
xin_sense  mirror sense  tail  VSS   sky130_fd_pr__nfet_01v8     w=2  l=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long and matched, subthreshold
xin_ref    VRECT  VREF   tail  VSS   sky130_fd_pr__nfet_01v8     w=2  l=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_coarse VRECT  coarse tail  VSS   sky130_fd_pr__nfet_01v8     w=2  l=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail      tail   bias_n VSS   VSS   sky130_fd_pr__nfet_01v8     w=1  l=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror    mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1  l=1 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p   drive  mirror VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48  $ current gain 10
xdrive_n   drive  bias_n VSS   VSS   sky130_fd_pr__nfet_01v8     w=4  l=2 nf=4  ad=0.58 as=0.87 pd=5.16 ps=7.74   $ dead zone, four tail currents
xrdrive1 drive  rdrive VSS sky130_fd_pr__res_high_po w=0.35 l=2000  $ 4 Mohm load
xrdrive2 rdrive VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* ------------------------------------------------------------------------------
* Shunt driver
* ------------------------------------------------------------------------------
xgain gate_p drive degen VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdegen degen VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2  $ 2 kohm, softens the top of the curve
xgate_p gate_p gate_p VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_m GATE   gate_p VRECT VRECT sky130_fd_pr__pfet_01v8 w=8 l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ current gain 4
xgate_n GATE   GATE   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one shunt finger
cw_gate GATE VSS 30f  $ gate wiring, estimated
xcfast VRECT GATE sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ fast path to the shunt gate
cw_drive drive VSS 5f

.ends limiter_sense

.subckt limiter_shunt VRECT GATE LA LB VSS

* NMOS, since a PMOS of this size leaks microamperes at ff and 85 C.
xshunt   shunt GATE VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58   as=58.58 pd=458   ps=462.58  $ 60 mA at 1.3 V of gate, ss and -40 C
xshunt_a LA    GATE VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50  ad=14.5 as=15.08 pd=114.5 ps=119.08  $ coil-end shunts take the peaks
xshunt_b LB    GATE VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50  ad=14.5 as=15.08 pd=114.5 ps=119.08

rw_shunt VRECT shunt 0.2  $ drain strap, estimated

.ends limiter_shunt

.subckt limiter VRECT VREF LA LB VSS
xsense VRECT VREF gate VSS limiter_sense
xshunt VRECT gate LA LB VSS limiter_shunt
.ends limiter
