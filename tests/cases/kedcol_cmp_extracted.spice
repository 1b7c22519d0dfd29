* kedcol_cmp flat as Magic extracts it, written by hand for kedcol's tests (tests/results.rs)
.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB
X0 xcol_azn AZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 xcol_zero_b xcol_zero VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 xcol_zero_late xcol_zero_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X3 xcol_zero_late_b xcol_zero_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X4 xcol_track_b AZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X5 xcol_track xcol_track_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X6 xcol_inn xcol_zero OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X7 xcol_inn xcol_plate sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 xcol_inn xcol_zero 1.25e-16
Cw1 xcol_zero xcol_inn 5e-17
Cw2 XCOL_ZERO_B xcol_inn 2e-17
Cw3 xcol_inn xcol_zero_late 3e-18
Cw4 xcol_inn
+ xcol_zero_late_b 4e-18
Cw5 xcol_inn xcol_track 6e-18
Cw6 AZ xcol_inn 1e-17
Cw7 xcol_inn AZB 2e-17
Cw8 xcol_inn VSS 2e-15
Cw9 xcol_inn OUT 1e-16
Cw10 xcol_track_b VSS 3e-16
Cw11 OUT VSS 5e-16
.ends kedcol_cmp
