* expected netlist of kedcol_pair_n from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_pair_n: written by kedcol's netlister from its description; do not edit
.subckt kedcol_pair_n VSS TAIL INN INP LOAD STAGE1
XM1 LOAD INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=6 mult=6
XM2 STAGE1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=6 mult=6
.ends kedcol_pair_n
