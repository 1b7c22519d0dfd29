* expected netlist of kedcol_bias_row from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_bias_row: written by kedcol's netlister from its description; do not edit
.subckt kedcol_bias_row VSS NBIAS ZBIAS
XMB2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XMB5 ZBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
.ends kedcol_bias_row
