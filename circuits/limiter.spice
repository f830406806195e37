* ==============================================================================
* limiter.spice  Shunt limiter with a fast common-gate path
* ==============================================================================

* The sense and shunt halves are separate so that a testbench can open the
* loop at the shunt gate.

.subckt limiter_sense VRECT VREF GATE VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Self-biased from VRECT, so the amplifier runs before VREF or the bias block.
xrbias1 VRECT  rbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=6000  $ 12 Mohm, 80 nA at 1.55 V
xrbias2 rbias1 bias_n VSS sky130_fd_pr__res_high_po w=0.35 l=6000
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, for mirror accuracy
xtail   tail   bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink   floor  bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Sense divider
* ------------------------------------------------------------------------------
* Ratio 0.70, so the loop holds VRECT near 1.72 V. The capacitor ratio is
* 2.8 rather than the resistor ratio of 2.3, because it also balances the
* distributed capacitance of the resistors (tap flat within 5 mV after a
* 0.4 V step).
xrtop1 VRECT top   VSS sky130_fd_pr__res_high_po w=0.35 l=2100  $ 4.2 Mohm upper arm
xrtop2 top   sense VSS sky130_fd_pr__res_high_po w=0.35 l=2100
xrbot1 sense bot1  VSS sky130_fd_pr__res_high_po w=0.35 l=3250  $ 9.75 Mohm lower arm
xrbot2 bot1  bot2  VSS sky130_fd_pr__res_high_po w=0.35 l=3250
xrbot3 bot2  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=3250
xctop VRECT sense sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
xcbot sense VSS   sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.65 pF

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* Symmetric OTA into the hold capacitor. Below the set point it pulls hold
* up to VRECT, which turns the fast path fully off.
xin_ref   pref  VREF  tail  VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak inversion
xin_sense psen  sense tail  VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_ref  pref  pref  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt for headroom at low VRECT
xdio_sen  psen  psen  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup       hold  pref  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ gain 4, equal fingers
xdown_m   ndio  psen  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ gain 4, equal fingers
xdio_n    ndio  ndio  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown     hold  ndio  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, eight times the fast gate

* ------------------------------------------------------------------------------
* Hold floor
* ------------------------------------------------------------------------------
* A follower of VREF keeps hold at or above VREF less one Vgs. It charges
* the hold capacitor within nanoseconds at field-on, so the fast path is
* armed near 1.5 V before the amplifier has settled. The 100 kohm keeps the
* follower from rectifying the carrier ripple that the fast device couples
* onto hold.
xfloor  VRECT VREF floor VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfloor floor hold VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm

* ------------------------------------------------------------------------------
* Fast path
* ------------------------------------------------------------------------------
* Common gate from VRECT into 1.9 kohm, so no internal node lies between
* VRECT and the shunt gate. Standard threshold and 0.25 um length, because
* an lvt or minimum-length device leaks microamperes at ff and 85 C with
* 60 mV of gate drive.
xfast GATE hold VRECT VRECT sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86  $ 0.5 mA near 1 V of gate drive
xrgate GATE VSS VSS sky130_fd_pr__res_high_po w=1 l=5  $ 1.9 kohm, shunt gate pole near 80 MHz
cw_gate GATE VSS 30f  $ gate wiring, estimated

.ends limiter_sense

.subckt limiter_shunt VRECT GATE LA LB VSS

* NMOS, since a PMOS of this size leaks microamperes at ff and 85 C.
xshunt   shunt GATE VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=29 as=29.58 pd=229 ps=233.58  $ 25 mA at 1 V of gate, ss and -40 C
xshunt_a LA    GATE VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58 as=58.58 pd=458 ps=462.58  $ coil-end shunts take the peaks
xshunt_b LB    GATE VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58 as=58.58 pd=458 ps=462.58

rw_shunt VRECT shunt 0.2  $ drain strap, estimated

.ends limiter_shunt

.subckt limiter VRECT VREF LA LB VSS

* The sense half takes its supply through a 0 V source of its own, so that a
* testbench can inject in series with the loop while the top cell is whole.
vsense_supply VRECT sense_supply 0
xsense sense_supply VREF gate VSS limiter_sense
xshunt VRECT gate LA LB VSS limiter_shunt

.ends limiter
