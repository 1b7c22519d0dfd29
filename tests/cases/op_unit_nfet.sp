* op_unit_nfet: ngspice .op of one kit nfet at the unit's W and L, placed here and not by kedcol's netlister
* tests/netlist.rs fills in @PDK_ROOT@, @W@ and @L@ in a copy in its own run folder and runs it with ngspice -b -n;
* its drain current is the second simulation that the cells' MA and MB currents are compared with.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt

* The same fixed options and bias as the cells' decks: gate and drain at mid-supply, source and bulk on the rail.
.temp 27
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

.param vdd = 3.3
Xunit d g s s sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vvdd vdd 0 {vdd}
Vd d 0 {vdd/2}
Vg g 0 {vdd/2}
Vs s 0 0

.control
set num_threads=1
op
let id_unit_ua = @m.xunit.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print id_unit_ua
.endc
.end
