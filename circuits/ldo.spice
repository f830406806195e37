* ==============================================================================
* ldo.spice  Capless LDO, unity gain from VREF
* ==============================================================================

* Miller compensation from the amplifier output to VOUT. The nulling
* resistance is a triode PMOS whose gate follows a replica of the pass device,
* so the zero tracks the output pole from no load to 1 mA.

.subckt ldo VRECT VREF IBA VOUT DROP VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 1 uA in, mirrored at L = 2
xbias_in  IBA       IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsink_ref shift_ref IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsink_out shift_out IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xtail     tail      IBA VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=5.22 pd=27.48 ps=31.35

* minimum load, 5 uA, sets the output pole at no load
xbleed    VOUT      IBA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.90 pd=11.16 ps=13.74

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* sense line, estimated wire load from the far end of the pass array
rsense VOUT sense 20

* Matched followers shift both inputs down by one Vgs, so the pair keeps its
* tail in saturation with VRECT at 1.14 V.
xshift_ref VRECT VREF  shift_ref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=11.74
xshift_out VRECT sense shift_out VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=11.74

* Input pair and mirror, mirror at L = 2 for load regulation. The 12 uA
* tail sets how fast the pass gate falls on a load step. At ss and -40 C the
* tail sits near 50 mV and gives only about 7 uA.
xin_out  mirror shift_out tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=11.74
xin_ref  gate   shift_ref tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=11.74
xload_a  mirror mirror    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_b  gate   mirror    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------

* 800 um gives 33 mV at 1 mA with VRECT at 1.14 V, slow and cold. L = 0.18
* because L = 0.15 leaks more than the minimum load with the gate at its
* rail, fast and hot.
xpass VOUT pass_gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=160 ad=116 as=117 pd=846 ps=857

* The pass gate sits behind 11 kohm, a pole near 19 MHz with its own Cgs.
* Above it the gate rides on VRECT instead of on VOUT through the Miller
* capacitor, and VRECT ripple at twice the carrier is not passed as current.
* 22 kohm took 7 mV more off the ripple on VOUT but cost 7 mV on the load
* ramp's low point, slow and cold.
xgate_r gate pass_gate VSS sky130_fd_pr__res_high_po w=0.35 l=10.5

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Miller capacitor, 4.1 pF
xcc   gate comp sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* nulling resistance, 130 kohm fixed in parallel with the tracking PMOS
xrfix comp VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=140
xnull comp track VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=11.16 ps=13.74

* Replica at 1/800 of the pass device. The cascode holds its drain near VOUT,
* so it also follows the pass device in dropout.
xrep      rep_d gate  VRECT VRECT sky130_fd_pr__pfet_01v8     w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_cas  rep_n track rep_d VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_in   rep_n rep_n VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out  track rep_n VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track sits one pass Vsg below VOUT
xrep_diode track track VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Dropout flag
* ------------------------------------------------------------------------------

* The gate reaches its rail only once VOUT has fallen below VREF, so a second
* pair on the shifted inputs flags a deficit of about 30 mV (3:2 widths). The
* amplifier's own currents do not show dropout, because its pair leaves
* saturation there.
xflag_out flag_m shift_out flag_t VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=1   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
xflag_ref ok     shift_ref flag_t VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xflag_la  flag_m flag_m    VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xflag_lb  ok     flag_m    VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xflag_t   flag_t IBA       VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=4   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 0.25 uA, DROP gates only the release

* buffer to VRECT logic, high in dropout
xinv_p    DROP   ok        VRECT  VRECT sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xinv_n    DROP   ok        VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Unbiased state
* ------------------------------------------------------------------------------

* Without IBA (VREF late or absent) the mirror is pulled down, so its output
* device holds the pass gate at VRECT, and VOUT is discharged. The long
* stack draws about 0.2 uA at 1.55 V.
xidle_1   idle_1 VSS  VRECT  VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_2   idle_2 VSS  idle_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_3   idle_3 VSS  idle_2 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_4   idle   VSS  idle_3 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_n   idle   IBA  VSS    VSS   sky130_fd_pr__nfet_01v8     w=2    l=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidle_pd  mirror idle VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle_out VOUT   idle VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo
