* unit_fets: VGS sweeps of one unit nfet and one unit pfet at a fixed VDS, with and without source-bulk reverse bias
* kedcol fit fills in each slot between @ signs in a copy in the corner's run folder and runs it there with ngspice -b -n.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@

.temp @TEMP@
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

* nfet: source on ground, each source named for the voltage it sets
Xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vdsn dn 0 @VDS@
Vgsn gn 0 0
Vbsn bn 0 0

* pfet: source on the supply, VSG and VSD set from the source down
Xp dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsp sp 0 @VDD@
Vsdp sp dp @VDS@
Vsgp sp gp 0
Vbsp bp sp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VGS sweeps, bulk on the source
dc vgsn 0 2.4 0.01
wrdata nfet_vgs.txt -i(vdsn)
dc vsgp 0 2.4 0.01
wrdata pfet_vgs.txt -i(vsdp)

* VGS sweeps, source-bulk reverse bias
alter vbsn dc = -@VSB@
alter vbsp dc = @VSB@
dc vgsn 0 2.4 0.01
wrdata nfet_vgs_body.txt -i(vdsn)
dc vsgp 0 2.4 0.01
wrdata pfet_vgs_body.txt -i(vsdp)
.endc
.end
