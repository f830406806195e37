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
xsink   floor  bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ an eighth, as it also sets the fast path's idle current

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
* up to the ceiling, where the fast path idles at its onset.
xin_ref   pref  VREF  tail  VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak inversion
xin_sense psen  sense tail  VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_ref  pref  pref  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt for headroom at low VRECT
xdio_sen  psen  psen  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup       up    pref  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ gain 4, equal fingers
xdown_m   ndio  psen  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ gain 4, equal fingers
xdio_n    ndio  ndio  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown     hold  ndio  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, eight times the fast gate

* ------------------------------------------------------------------------------
* Hold ceiling
* ------------------------------------------------------------------------------
* Every pull-up of hold passes a diode of the fast device's type and length,
* so below the set point hold rests one fast-device Vsg under VRECT and the
* fast path idles at its onset, about thirteen times the diode's current.
* A rise of VRECT from any level then reaches the shunt gate at once.
xceil   up    hold  hold  VRECT sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54  $ 3/4 of the fast device, whose larger Vds raises its current tenfold

* ------------------------------------------------------------------------------
* Let-go
* ------------------------------------------------------------------------------
* The reference side's current outweighs twelve times the sense side's once
* VRECT is about 0.1 V below the set point. It then charges the far node
* over at least 300 ns, which the carrier troughs never last, and a weak
* pull-up lifts hold to its ceiling, so the shunts let go and the fast path
* stays at its onset. The pull-up is held to a few tenths of a uA, so that a
* rise of VRECT still outruns hold.
xlg_ref  far    pref   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one reference-side diode
xlg_sen  far    ndio   VSS   VSS   sky130_fd_pr__nfet_01v8     w=3    l=4  nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three pull-down mirrors, 12 sense-side diodes
xcfar    VRECT  far    sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9 fF filter, brings far up with VRECT at power-up
xlg_a    lg_g   far    lg_s  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small, outruns one tail current
xlg_b    lg_s   armed  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ the same, gated by the memory
xlg_up   lg_g   pref   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one tail current while letting go
xletgo   up     lg_g   VRECT VRECT sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.2 to 0.6 uA, 0.1 to 0.25 V/us on hold

* The let-go is armed each time VRECT comes near the set point, so that at
* field-on hold keeps the floor that arms the fast path. Once VRECT has left
* the set point the memory lasts about 1.5 us (tt), about as long as the
* let-go took to act after a clamp in the field_change runs, so that an armed
* let-go no longer lifts hold through a later rise of VRECT. A memory node
* rather than a latch keeps every DC solution unique.
xarm_chg armed  far    VRECT VRECT sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ charges the memory within tens of ns
xarm_lk  armed  bias_n VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=20  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a fifth of a bias current
xcarm    armed  VSS    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 25 fF, about 1.5 us of memory at a fifth of a bias current

* ------------------------------------------------------------------------------
* Hold floor
* ------------------------------------------------------------------------------
* A follower of VREF keeps hold at or above VREF less one Vgs. It charges
* the hold capacitor within about 0.2 us at field-on, so the fast path is
* armed near 1.5 V before the amplifier has settled. The 100 kohm keeps the
* follower from rectifying the carrier ripple that the fast device couples
* onto hold.
xfloor  VRECT VREF floor VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfloor floor hold VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm

* ------------------------------------------------------------------------------
* Fast path
* ------------------------------------------------------------------------------
* Common gate from VRECT into 5.7 kohm, so no internal node lies between
* VRECT and the shunt gate. The hold ceiling sets its idle current, so the
* device's threshold sets no leakage, and the 0.25 um length keeps the
* ceiling diode's match to it.
xfast GATE hold VRECT VRECT sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86  $ 0.2 mA near 1 V of gate drive
xrgate GATE VSS VSS sky130_fd_pr__res_high_po w=1 l=15  $ 5.7 kohm, gain for the light range's loop
cw_gate GATE VSS 30f  $ gate wiring, estimated

* ------------------------------------------------------------------------------
* Hold return
* ------------------------------------------------------------------------------
* Below the set point the amplifier, the ceiling and the let-go only pull hold
* up, so after a fall of VRECT the floor sink's few nA alone would bring hold
* back to its resting level, over several us, with the fast path short of its
* onset meanwhile. A replica of the ceiling diode at the fast device's length
* compares VRECT less hold with the resting Vsg. At rest between 1.30 and
* 1.44 V four times its current outweighs the reference by 1.8 to 3 (tt,
* ff_hot), so the return turns on once hold stands about 20 mV above its
* resting level, within about 1 us of a fall, and pulls hold down at about
* 60 mV/us. While clamping hold lies far under that level, and near the set
* point the reference side's current fades, so the return leaves hold to the
* amplifier.
xret_rep  ret_m  hold   VRECT  VRECT sky130_fd_pr__pfet_01v8     w=20   l=0.25 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74  $ a sixth of the ceiling in its fingers, small so that a rise couples little onto hold
xret_md   ret_m  ret_m  VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ short, so the mirror follows a fall within about 1 us
xret_mo   ret_y  ret_m  VSS    VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=4 ad=0.58 as=0.87 pd=5.16  ps=7.74   $ four times the replica, equal fingers
xret_pu1  ret_p1 pref   VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ eight reference-side units in series, about a tenth of a tail current
xret_pu2  ret_p2 pref   ret_p1 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu3  ret_p3 pref   ret_p2 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu4  ret_p4 pref   ret_p3 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu5  ret_p5 pref   ret_p4 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu6  ret_p6 pref   ret_p5 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu7  ret_p7 pref   ret_p6 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_pu8  ret_y  pref   ret_p7 VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xret_sw   hold   ret_y  ret_d  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ small gate, so the comparison node moves fast
xret_lim  ret_d  bias_n VSS    VSS   sky130_fd_pr__nfet_01v8     w=2    l=4    nf=2 ad=0.29 as=0.58 pd=2.58  ps=5.16   $ two bias currents, about 60 mV/us on the 2 pF hold

.ends limiter_sense

.subckt limiter_shunt VRECT GATE LA LB VSS

* The coil shunt runs from coil end to coil end, so the coil current that it
* takes passes neither the bridge nor VSS. The VRECT shunt is kept small,
* because its current reaches VRECT through the light range's 700 ohm PMOS
* segment and lifts the high coil end above VRECT. Both are one device type
* and length, so their currents keep one ratio along the clamp.
xshunt      shunt  GATE VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=80  l=0.18 nf=40  ad=11.6 as=12.18  pd=91.6 ps=96.18   $ the coil shunt's type and length, a tenth of its width
xshunt_coil coil_a GATE coil_b VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=0.18 nf=400 ad=116  as=116.58 pd=916  ps=920.58  $ lvt at 0.18 um for drive at -40 C within the ff leakage

* drain straps, estimated
rw_shunt  VRECT shunt  0.2
rw_coil_a LA    coil_a 0.2
rw_coil_b LB    coil_b 0.2

.ends limiter_shunt

.subckt limiter VRECT VREF LA LB VSS

* The sense half takes its supply through a 0 V source of its own, so that a
* testbench can inject in series with the loop while the top cell is whole.
vsense_supply VRECT sense_supply 0
xsense sense_supply VREF gate VSS limiter_sense
xshunt VRECT gate LA LB VSS limiter_shunt

.ends limiter
