* passives: resistance of one xhigh_po segment with 1 V across it and capacitance of one MIM unit from a 1 MHz AC current
* kedcol fit fills in each slot between @ signs in a copy in the corner's run folder and runs it there with ngspice -b -n.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@

* The passive corner: ngspice keeps the last .param, so these replace the nominal values that the .lib sets.
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_@RES@.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_@CAP@.spice"

.temp @TEMP@
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

* segment: r0 at 1 V, r1 and sub on ground
Xsegment r0 0 0 sky130_fd_pr__res_xhigh_po w=@SEGMENT_W@ l=@SEGMENT_L@ mult=1
Vsegment r0 0 dc 1

* mim: top plate c0 driven, bottom plate c1 on ground
Xmim c0 0 sky130_fd_pr__cap_mim_m3_1 w=@MIM_W@ l=@MIM_L@ mult=1
Vmim c0 0 dc 0 ac 1

.control
set num_threads=1
op
let segment_kohm = 1 / (-i(vsegment)) / 1e3
print segment_kohm
ac lin 1 1e6 1e6
let mim_ff = mag(i(vmim)) / (2 * pi * 1e6) * 1e15
print mim_ff
.endc
.end
