* kedcol_cmp with the fault hold_gone (tests/faults/hold_gone.patch) for tests/azpd.rs, written from kedcol's netlister by tests/cases/hold_faults.sh
* kedcol_bias: written by kedcol's netlister from its description; do not edit
.subckt kedcol_bias VDD VSS PD PDB NBIAS ZBIAS
XMREFSW ref PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMB1_1 ref MB1_1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_2 MB1_1 MB1_2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_3 MB1_2 MB1_3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_4 MB1_3 MB1_4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_5 MB1_4 MB1_5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_6 MB1_5 MB1_6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_7 MB1_6 NBIAS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMB3 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=3 mult=3
XMB4 ZBIAS ZBIAS replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4 mult=4
XMB5 ZBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMINVP PDB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMINVN PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMNBOFF NBIAS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZBOFF ZBIAS PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_bias

* kedcol_core: written by kedcol's netlister from its description; do not edit
.subckt kedcol_core VDD VSS INP INN OUT PD PDB NBIAS ZBIAS
XM1 load INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM2 stage1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM3 load load VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM4 stage1 load VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM5 tail NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8 mult=8
XM6 OUT stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=24 mult=24
XM7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=16 mult=16
XMZ cz ZBIAS stage1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=9 mult=9
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=9 mult=9
XMXOFF stage1 PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMLOFF load PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMOUTOFF OUT PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_core

* kedcol_tg: written by kedcol's netlister from its description; do not edit
.subckt kedcol_tg VDD VSS A B PH PHB
XMN B PH A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMP B PHB A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMNDA A PHB A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMNDB B PHB B VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMPDA A PH A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMPDB B PH B VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_tg

* kedcol_col: written by kedcol's netlister from its description; do not edit
.subckt kedcol_col VDD VSS VIN VREF OUT PD PDB AZ AZB NBIAS ZBIAS
XCS INN plate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mult=10
XMAZIP azn AZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMAZIN azn AZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMSPA marms_mid AZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMSPB arm_set PD marms_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMSNA arm_set AZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMSNB arm_set PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMQPA marmq_mid PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMQPB armed armed_b marmq_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMQNA armed PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMQNB armed armed_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMBPA marmb_mid arm_set VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMBPB armed_b armed marmb_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMBNA armed_b arm_set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMARMBNB armed_b armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELSPA mrels_mid azn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELSPB release_set armed_b mrels_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELSNA release_set azn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELSNB release_set armed_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELQPA mrelq_mid PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELQPB released released_b mrelq_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELQNA released PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELQNB released released_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELBPA mrelb_mid release_set VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELBPB released_b released mrelb_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELBNA released_b release_set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMRELBNB released_b released VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZEROPA zero azn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZEROPB zero VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZERONA zero azn mzero_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZERONB mzero_mid VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZEROIP zero_b zero VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMZEROIN zero_b zero VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMLATEP zero_late zero_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMLATEN zero_late zero_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMLATEIP zero_late_b zero_late VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMLATEIN zero_late_b zero_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKPA track_b AZB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKPB track_b VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKNA track_b AZB mtrack_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKNB mtrack_mid VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKIP track track_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMTRACKIN track track_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XCORE VDD VSS VREF INN OUT PD PDB NBIAS ZBIAS kedcol_core
XS1 VDD VSS OUT INN zero zero_b kedcol_tg
XS2 VDD VSS plate VREF zero_late zero_late_b kedcol_tg
XS3 VDD VSS plate VIN track track_b kedcol_tg
.ends kedcol_col

* kedcol_cmp: written by kedcol's netlister from its description; do not edit
.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB
XBIAS VDD VSS PD pdb nbias zbias kedcol_bias
XCOL VDD VSS VIN VREF OUT PD pdb AZ AZB nbias zbias kedcol_col
.ends kedcol_cmp
