* doubler segments, first-cut sizes with the present light PMOS length

.subckt doubler LA LB VRECT SEL SEL_B VSS

* light segment
xnla   LA  LB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=5   l=0.15 nf=1   ad=1.45 as=1.45   pd=10.58  ps=10.58
xnlb   LB  LA    VSS   VSS   sky130_fd_pr__nfet_01v8     w=5   l=0.15 nf=1   ad=1.45 as=1.45   pd=10.58  ps=10.58
xpla   LA  LB    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=48  l=0.5  nf=12  ad=6.96 as=8.12   pd=51.48  ps=60.06
xplb   LB  LA    VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=48  l=0.5  nf=12  ad=6.96 as=8.12   pd=51.48  ps=60.06

* heavy segment
xnha   LA  gna   VSS   VSS   sky130_fd_pr__nfet_01v8     w=140 l=0.15 nf=28  ad=20.3 as=21.75  pd=148.12 ps=158.7
xnhb   LB  gnb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=140 l=0.15 nf=28  ad=20.3 as=21.75  pd=148.12 ps=158.7
xpha   LA  gpa   VRECT VRECT sky130_fd_pr__pfet_01v8     w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26
xphb   LB  gpb   VRECT VRECT sky130_fd_pr__pfet_01v8     w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26

* gate steering, left as it is
xtpa_n LB  SEL   gpa   VSS   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=2   ad=1.16 as=2.32   pd=8.58   ps=17.16
xtpa_p LB  SEL_B gpa   VRECT sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 nf=4   ad=2.32 as=3.48   pd=17.16  ps=25.74

.ends doubler
