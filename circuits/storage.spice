* ==============================================================================
* storage.spice  Rectified-node storage capacitor, 1 nF MIM
* ==============================================================================

* 25 rows of 25 units of 30 um x 30 um: 0.56 mm2, 1.12 nF nominal, so the
* low capacitance corner still holds 1 nF. Units are repeated, not given m.

.subckt storage_row VRECT VSS
xc01 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc03 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc05 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc07 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc09 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc25 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends storage_row

.subckt storage VRECT VSS

* wire load, estimated: met4 straps across the 0.75 mm array
rstrap VRECT plate 0.05

xr01 plate VSS storage_row
xr02 plate VSS storage_row
xr03 plate VSS storage_row
xr04 plate VSS storage_row
xr05 plate VSS storage_row
xr06 plate VSS storage_row
xr07 plate VSS storage_row
xr08 plate VSS storage_row
xr09 plate VSS storage_row
xr10 plate VSS storage_row
xr11 plate VSS storage_row
xr12 plate VSS storage_row
xr13 plate VSS storage_row
xr14 plate VSS storage_row
xr15 plate VSS storage_row
xr16 plate VSS storage_row
xr17 plate VSS storage_row
xr18 plate VSS storage_row
xr19 plate VSS storage_row
xr20 plate VSS storage_row
xr21 plate VSS storage_row
xr22 plate VSS storage_row
xr23 plate VSS storage_row
xr24 plate VSS storage_row
xr25 plate VSS storage_row

.ends storage
