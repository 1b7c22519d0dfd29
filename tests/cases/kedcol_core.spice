* expected netlist of kedcol_core from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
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
