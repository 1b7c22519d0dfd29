* expected netlist of kedcol_unit_p from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_unit_p: written by kedcol's netlister from its description; do not edit
.subckt kedcol_unit_p VDD DA GA DB GB SB
XMA DA GA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4 mult=4
XMB DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1
.ends kedcol_unit_p
