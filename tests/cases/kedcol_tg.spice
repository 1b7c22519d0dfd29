* expected netlist of kedcol_tg from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_tg: written by kedcol's netlister from its description; do not edit
.subckt kedcol_tg VDD VSS A B PH PHB
XMN B PH A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMP B PHB A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMNDA A PHB A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMNDB B PHB B VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMPDA A PH A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
XMPDB B PH B VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_tg
