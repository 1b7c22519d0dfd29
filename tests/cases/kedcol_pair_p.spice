* expected netlist of kedcol_pair_p from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_pair_p: written by kedcol's netlister from its description; do not edit
.subckt kedcol_pair_p VDD LOAD STAGE1
XM3 LOAD LOAD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM4 STAGE1 LOAD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=6 mult=6
.ends kedcol_pair_p
