* ==============================================================================
* vout_cap.spice  Regulator load capacitor, 100 pF MIM
* ==============================================================================

* 28 units of 45 um x 45 um give 114 pF nominal, so the low capacitance
* corner still holds 100 pF. Units are repeated, not given m.

.subckt vout_cap VOUT VSS

* wire load, estimated: met4 strap to the array
rstrap VOUT plate 0.5

xc01 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc02 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc03 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc04 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc05 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc06 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc07 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc08 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc09 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc10 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc11 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc12 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc13 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc14 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc15 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc16 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc17 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc18 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc19 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc20 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc21 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc22 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc23 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc24 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc25 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc26 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc27 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc28 plate VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends vout_cap
