* expected netlist of kedcol_mirror from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_mirror: written by kedcol's netlister from its description; do not edit
.subckt kedcol_mirror VSS NBIAS TAIL OUT
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8 mult=8
XM7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=16 mult=16
.ends kedcol_mirror
