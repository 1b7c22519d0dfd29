* expected netlist of kedcol_unit_n from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_unit_n: written by kedcol's netlister from its description; do not edit
.subckt kedcol_unit_n VSS DA GA DB GB SB
XMA DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=3 mult=3
XMB DB GB SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_unit_n
