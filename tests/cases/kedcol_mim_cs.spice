* expected netlist of kedcol_mim_cs from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_mim_cs: written by kedcol's netlister from its description; do not edit
.subckt kedcol_mim_cs TOP BOTTOM
XCS TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mult=10
.ends kedcol_mim_cs
