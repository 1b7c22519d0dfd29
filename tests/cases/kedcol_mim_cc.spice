* expected netlist of kedcol_mim_cc from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_mim_cc: written by kedcol's netlister from its description; do not edit
.subckt kedcol_mim_cc TOP BOTTOM
XCC TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=9 mult=9
.ends kedcol_mim_cc
