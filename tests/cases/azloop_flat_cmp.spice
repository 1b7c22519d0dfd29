* test case only, written by kedcol's tests for azloop's flat split: kedcol_cmp cut down, in the form of Magic's extraction
.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB
X0 xcol_inn xcol_zero OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 OUT xcol_zero xcol_inn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 xcol_inn xcol_zero_b OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X3 OUT xcol_zero_b xcol_inn VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X4 xcol_inn xcol_zero_b xcol_inn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=1
X5 xcol_inn xcol_zero xcol_inn VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=1
X6 OUT xcol_zero_b OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=1
X7 OUT xcol_zero OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=1
X8 xcol_xcore_load xcol_inn xcol_xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
X9 xcol_xcore_tail xcol_inn xcol_xcore_load VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X10 xcol_xcore_stage1 VREF xcol_xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X11 xcol_xcore_tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X12 xcol_xcore_load xcol_xcore_load VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X13 OUT xcol_xcore_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X14 OUT nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X15 xcol_xcore_cz OUT sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X16 xcol_inn xcol_plate sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X17 xcol_inn xcol_plate sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X18 xcol_plate xcol_zero_late VREF VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X19 VREF xcol_zero_late_b xcol_plate VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X20 xcol_plate xcol_track VIN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X21 VIN xcol_track_b xcol_plate VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X22 xcol_zero_b xcol_zero VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X23 xcol_zero_b xcol_zero VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X24 nbias net_5_575_25_695 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
Cw0 xcol_inn VSS 2.62885e-15
Cw1 OUT xcol_inn 4.1307e-16
Cw2 xcol_inn xcol_plate 1.9221e-16
Cw3 xcol_inn xcol_zero 8.85e-17
Cw4 OUT VSS 1.10254e-14
Cw5 xcol_plate VSS 3.0117e-15
.ends kedcol_cmp
