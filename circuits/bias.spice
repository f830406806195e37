* ==============================================================================
* bias.spice  Bias currents for por and ldo, referred to VREF
* ==============================================================================

* The resistor is held at VREF less one follower Vgs (0.68 V typical), so the
* loop still regulates with VRECT at 1.14 V. VREF drives gates only.

.subckt bias VRECT VREF IBP IBA VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* follower, lvt to keep the resistor high
xfollow  VRECT  VREF   shift VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink    shift  nbias  VSS   VSS sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 5.4 Mohm, 0.125 uA at 0.68 V
xr1 top n1  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr2 n1  n2  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr3 n2  n3  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr4 n3  n4  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr5 n4  n5  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr6 n5  n6  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr7 n6  n7  VSS sky130_fd_pr__res_high_po w=0.35 l=685
xr8 n7  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=685

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* pair in weak inversion, 0.06 uA tail
xin_res  mirror top    tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_ref  pgate  shift  tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_a  mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b  pgate  mirror VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail    tail   nbias  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.13 pF to VRECT, so the sources ride supply steps. More slows start-up.
xcomp pgate VRECT sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

* lvt at L = 1 for headroom at 1.14 V, equal 4 um fingers; outputs 8 times
* the resistor current. Small gates keep start-up within a few us.
xsrc_res top   pgate VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsrc_nb  nbias pgate VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2  l=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsrc_p   IBP   pgate VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.80 pd=36.64 ps=45.82
xsrc_a   IBA   pgate VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.80 pd=36.64 ps=45.82

* sink bias for the follower and the tail, 0.06 uA
xnbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* A weak copy of the follower pulls the sources on until the resistor nears
* its target. Once settled it passes about 3% of the resistor current.
xstart pgate VREF top VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
* IBP and IBA run across the die to the por and the ldo.
cw_ibp   IBP   VSS 20f
cw_iba   IBA   VSS 20f
cw_pgate pgate VSS 10f
cw_top   top   VSS 5f

.ends bias
