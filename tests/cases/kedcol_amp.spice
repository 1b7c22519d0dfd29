* expected netlist of kedcol_amp from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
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

* kedcol_amp: written by kedcol's netlister from its description; do not edit
.subckt kedcol_amp VDD VSS INP INN OUT PD
XBIAS VDD VSS PD pdb nbias zbias kedcol_bias
XCORE VDD VSS INP INN OUT PD pdb nbias zbias kedcol_core
.ends kedcol_amp
