* ==============================================================================
* range_shift.spice  RANGE to SEL level shifter, held light in reset
* ==============================================================================

.subckt range_shift RANGE RST_N VOUT VRECT SEL SEL_B VSS

* ------------------------------------------------------------------------------
* Range request, VOUT domain
* ------------------------------------------------------------------------------
* go_b is low only when RANGE is high and reset is released
xpga go_b  RANGE VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgb go_b  RST_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnga go_b  RANGE stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngb stack RST_N VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* minimum inverter, it drives only the set stack
xpgo  go   go_b  VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngo  go   go_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Level shifter, VRECT domain
* ------------------------------------------------------------------------------
* Long, weak pull-ups, so that the set stack wins only with go well above
* 0.6 V and the reset device wins from any VOUT that can release reset.
* light_b high means light range.
xpls_a light_b heavy   VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpls_b heavy   light_b VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set stack, two in series to stay off at low VOUT
xnset_a light_b go  set_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnset_b set_mid go  VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, strong against the long pull-up
xnrst   heavy   go_b VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset also pulls light_b up from VRECT directly, so it holds with VOUT
* near zero. High threshold and long, since RST_N sits up to 0.75 V under
* VRECT when released.
xprst   light_b RST_N VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-up skew: light_b follows VRECT and heavy stays at VSS while the
* latch has no gate drive, so the IP wakes in the light range.
xcsk_a light_b VRECT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcsk_b heavy   VSS   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* Output drivers, VRECT domain
* ------------------------------------------------------------------------------
xpsel   SEL   light_b VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsel   SEL   light_b VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpselb  SEL_B SEL     VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnselb  SEL_B SEL     VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
cw_sel   SEL   VSS 30f
cw_selb  SEL_B VSS 30f

.ends range_shift
