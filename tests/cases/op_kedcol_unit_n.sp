* op_kedcol_unit_n: ngspice .op of kedcol_unit_n on the kit's tt models; prints each device's drain current as name = value
* tests/netlist.rs fills in @PDK_ROOT@ and @NETLIST@ in a copy in its own run folder and runs that copy with ngspice -b -n.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"

* Options fixed here so the result depends on neither ngspice's defaults nor a local .spiceinit.
.temp 27
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

.param vdd = 3.3
* MA and MB see one bias (gate and drain at mid-supply, MB's source SB on the VSS rail), so their currents differ only by m.
Xdut vss da ga db gb sb kedcol_unit_n
Vvss vss 0 0
Vda da 0 {vdd/2}
Vga ga 0 {vdd/2}
Vdb db 0 {vdd/2}
Vgb gb 0 {vdd/2}
Vsb sb 0 0

.control
set num_threads=1
op
let id_ma_ua = @m.xdut.xma.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let id_mb_ua = @m.xdut.xmb.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print id_ma_ua
print id_mb_ua
.endc
.end
