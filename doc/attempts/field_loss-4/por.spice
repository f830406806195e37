* ==============================================================================
* por.spice  Fourth field_loss attempt: POR with a brown-out tail raised by SEL
* ==============================================================================

.subckt por VRECT VREF VOUT IBP DROP SEL RST_N VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* IBP ends in eight units, so each unit mirrors 125 nA. The brown-out tail
* gains 104 units while SEL is high (heavy range).
xibp     IBP   IBP   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9  $ eight units of 1 um by 2 um
xtail    tail  IBP   VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16  ps=7.74  $ 0.5 uA comparator tail
xpbias_n pbias IBP   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58  ps=5.16  $ 0.25 uA into the PMOS reference
xpbias   pbias pbias VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58  ps=5.16
xbo_tail bo_t  IBP   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9  $ 1 uA brown-out tail
xbo_boost bo_b  IBP   VSS   VSS   sky130_fd_pr__nfet_01v8     w=104 l=2 nf=104 ad=15.08 as=15.37 pd=134.16 ps=136.74  $ 13 uA more while SEL is high
xbo_sel   bo_t  SEL   bo_b  VSS   sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, under 1 kohm

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* The comparator sees 0.6 of VREF. The rectified node is divided by about
* 23/42 while reset is asserted and 30/49 once released, so the thresholds
* sit near 1.31 V rising and 1.18 V falling. The lower arm is trimmed short
* by the comparator delay, which widens the measured hysteresis.
xra1  VRECT ra1  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5  $ upper arm, 19 strips
xra2  ra1   ra2  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra3  ra2   ra3  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra4  ra3   ra4  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra5  ra4   ra5  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra6  ra5   ra6  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra7  ra6   ra7  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra8  ra7   ra8  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra9  ra8   ra9  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra10 ra9   ra10 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra11 ra10  ra11 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra12 ra11  ra12 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra13 ra12  ra13 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra14 ra13  ra14 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra15 ra14  ra15 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra16 ra15  ra16 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra17 ra16  ra17 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra18 ra17  ra18 VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xra19 ra18  tap  VSS sky130_fd_pr__res_high_po w=0.35 l=100.5
xrb1  tap   rb1  VSS sky130_fd_pr__res_high_po w=0.35 l=100    $ middle arm, 23 strips
xrb2  rb1   rb2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb3  rb2   rb3  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb4  rb3   rb4  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb5  rb4   rb5  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb6  rb5   rb6  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb7  rb6   rb7  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb8  rb7   rb8  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb9  rb8   rb9  VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb10 rb9   rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb11 rb10  rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb12 rb11  rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb13 rb12  rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb14 rb13  rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb15 rb14  rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb16 rb15  rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb17 rb16  rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb18 rb17  rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb19 rb18  rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb20 rb19  rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb21 rb20  rb21 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb22 rb21  rb22 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb23 rb22  hyst VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrc1  hyst  rc1  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5   $ lower arm, 7 strips, shorted in reset
xrc2  rc1   rc2  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xrc3  rc2   rc3  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xrc4  rc3   rc4  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xrc5  rc4   rc5  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xrc6  rc5   rc6  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xrc7  rc6   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=95.5
xhyst hyst comp_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ under 200 ohm, 0.1% of the arm it shorts
* VREF divider, 20 Mohm, 60 nA
xrr1 VREF rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=2000  $ 8 Mohm upper arm
xrr2 rr1  rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrr3 rr2  rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrr4 rr3  ref VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrs1 ref  rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=2000  $ 12 Mohm lower arm
xrs2 rs1  rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrs3 rs2  rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrs4 rs3  rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrs5 rs4  rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrs6 rs5  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xcref ref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF filter

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* Inputs near 0.72 V leave headroom for the tail at 1.14 V and -40 C.
* The mirror output sits on the reference side, so a starved first stage
* at low VRECT reads as below threshold.
xin_tap    diode  tap    tail  VSS   sky130_fd_pr__nfet_01v8     w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ large, for offset under 2 mV
xin_ref    first  ref    tail  VSS   sky130_fd_pr__nfet_01v8     w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_d    diode  diode  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_m    first  diode  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsecond    comp_b first  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_l  comp_b pbias  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 125 nA
xcompinv_p comp   comp_b VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcompinv_n comp   comp_b VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* VREF good
* ------------------------------------------------------------------------------
* Two gate-source drops set the threshold near 0.8 V, never above 1.0 V.
xvg_top   vgood_b VREF    vg_mid VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ threshold 0.64 V at ff, 0.98 V at ss
xvg_bot   vg_mid  vg_mid  VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvg_load1 vg_l1   pbias   VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of four, about 30 nA
xvg_load2 vg_l2   pbias   vg_l1  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvg_load3 vg_l3   pbias   vg_l2  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvg_load4 vgood_b pbias   vg_l3  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvginv_p  vgood   vgood_b VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvginv_n  vgood   vgood_b VSS    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* VOUT brown-out
* ------------------------------------------------------------------------------
* VOUT is divided by 3/4 against the 0.7 VREF tap of the reference divider,
* so the detector trips at 1.12 V. The capacitors set the same ratio above
* about 1 MHz, so the tap follows a fall of a few V/us without the lag of the
* 3.6 Mohm divider.
xro1  VOUT   ro1    VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ upper arm, 3 strips
xro2  ro1    ro2    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro3  ro2    bo_tap VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro4  bo_tap ro4    VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ lower arm, 9 strips
xro5  ro4    ro5    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro6  ro5    ro6    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro7  ro6    ro7    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro8  ro7    ro8    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro9  ro8    ro9    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro10 ro9    ro10   VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro11 ro10   ro11   VSS sky130_fd_pr__res_high_po w=0.35 l=300
xro12 ro11   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xco_up  bo_tap VOUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.6 pF, bottom plate on VOUT
xco_low bo_tap VSS  sky130_fd_pr__cap_mim_m3_1 w=8  l=8   $ 0.2 pF with the input gate and wiring
xcref7  rr3    VSS  sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.6 pF, holds the tap against the larger kickback

* Single first stage, so the tap side acts on bo_m without a mirror in the
* path. bo_m rests within 70 mV of VRECT and carries only small gates. The
* second stage is an eighth of the load against an eighth of the side
* current in the heavy range, so it trips at the pair's balance whatever the
* tail, and the trip point stays put when SEL raises the tail to 14 uA.
xbo_in_tap bo_d   bo_tap bo_t  VSS   sky130_fd_pr__nfet_01v8     w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short for speed, offset about 3 mV
xbo_in_ref bo_m   rr3    bo_t  VSS   sky130_fd_pr__nfet_01v8     w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo_ld     bo_d   bo_d   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ wide, so bo_d sits near the rest of bo_m
xbo_lm     bo_m   bo_d   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matches xbo_ld
xbo_p2     bo_out bo_m   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ an eighth of the load, off at rest
xbo_sink   bo_out IBP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 125 nA, flows only once tripped
xbo_sinkb  bo_sb  IBP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=6    l=2    nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32  $ 750 nA more while SEL is high
xbo_sinks  bo_out SEL    bo_sb VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch, minimum length, small beside the sink
xbo_inv_p  bo_ok  bo_out VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbo_inv_n  bo_ok  bo_out VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Release logic
* ------------------------------------------------------------------------------
* DROP may hold the release back but is ignored once released. The brown-out
* detector is a fourth input of the release gate, so it asserts reset at once
* and holds the release delay cleared until VOUT is back above 1.12 V.
xhold_pa hold   DROP       VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_pb hold   released_b VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_na hold   DROP       hold_s VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_nb hold_s released_b VSS    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_pa   go_b   comp       VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_pb   go_b   vgood      VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_pc   go_b   hold       VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_pd   go_b   bo_ok      VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast assert path
xgo_na   go_b   comp       go_s1  VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_nb   go_s1  vgood      go_s2  VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_nc   go_s2  hold       go_s3  VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo_nd   go_s3  bo_ok      VSS    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* 3 to 5 us at about 30 nA into 0.2 pF, so at least 2 us at every corner.
xdly_src1 dly_1 pbias VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of four, about 30 nA
xdly_src2 dly_2 pbias dly_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_src3 dly_3 pbias dly_2 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_src4 dly_s pbias dly_3 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_on   timer go_b  dly_s VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_off  timer go_b  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ empties 0.2 pF in about 1 ns
xctimer timer VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
xtinv_p released_b timer VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, to limit crowbar on the slow edge
xtinv_n released_b timer VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo_rel released_b bo_ok VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ brown-out skips the timer

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* VOUT-domain inverter. It pulls RST_N low whenever released_b is high.
xout_p RST_N released_b VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n RST_N released_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cw_tap   tap        VSS 8f
cw_ref   ref        VSS 8f
cw_first first      VSS 3f
cw_timer timer      VSS 3f
cw_rel   released_b VSS 5f
cw_botap bo_tap     VSS 5f
cw_rr3   rr3        VSS 5f
cw_bom   bo_m       VSS 2f
cw_boout bo_out     VSS 2f
cw_book  bo_ok      VSS 5f
cw_bod   bo_d       VSS 3f
cw_bob   bo_b       VSS 10f  $ across the 104-finger tail
cw_bosb  bo_sb      VSS 2f
cw_sel   SEL        VSS 5f

.ends por
