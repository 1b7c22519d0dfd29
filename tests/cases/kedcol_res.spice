* expected netlist of kedcol_res from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh
* kedcol_res: written by kedcol's netlister from its description; do not edit
.subckt kedcol_res A B VSS
XMB1_1 A MB1_1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_2 MB1_1 MB1_2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_3 MB1_2 MB1_3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_4 MB1_3 MB1_4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_5 MB1_4 MB1_5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_6 MB1_5 MB1_6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
XMB1_7 MB1_6 B VSS sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=1 mult=1
.ends kedcol_res
