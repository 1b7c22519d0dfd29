* unit_fets_vds: VDS sweeps of one unit nfet and one unit pfet, at gate voltages from the VGS fit of unit_fets
* kedcol fit fills in each slot between @ signs in a copy in the corner's run folder and runs it there with ngspice -b -n.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@

.temp @TEMP@
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

* nfet: source and bulk on ground
Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vdsn dn 0 0
Vgsn gn 0 0

* pfet: source and bulk on the supply
Xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsp sp 0 @VDD@
Vsdp sp dp 0
Vsgp sp gp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lambda: one VDS sweep at a fixed overdrive
alter vgsn dc = @VGS_LAMBDA_N@
dc vdsn 0 @VDD@ 0.01
wrdata nfet_vds.txt -i(vdsn) v(gn)
alter vsgp dc = @VGS_LAMBDA_P@
dc vsdp 0 @VDD@ 0.01
wrdata pfet_vds.txt -i(vsdp) v(sp)-v(gp)

* VDS range: one sweep at each overdrive across the stated range, appended to one file
set appendwrite
foreach vgs @VGS_RANGE_N@
  alter vgsn dc = $vgs
  dc vdsn 0 @VDD@ 0.01
  wrdata nfet_vds_range.txt -i(vdsn) v(gn)
end
foreach vgs @VGS_RANGE_P@
  alter vsgp dc = $vgs
  dc vsdp 0 @VDD@ 0.01
  wrdata pfet_vds_range.txt -i(vsdp) v(sp)-v(gp)
end

* Unit capacitances in saturation: the lambda fit's overdrive, VDS at mid-supply
alter vgsn dc = @VGS_LAMBDA_N@
alter vdsn dc = @VDS@
alter vsgp dc = @VGS_LAMBDA_P@
alter vsdp dc = @VDS@
op
let nfet_cgg_ff = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e15
let nfet_cdrain_ff = (@m.xn.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xn.msky130_fd_pr__nfet_g5v0d10v5[capbd]) * 1e15
let pfet_cgg_ff = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg] * 1e15
let pfet_cdrain_ff = (@m.xp.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xp.msky130_fd_pr__pfet_g5v0d10v5[capbd]) * 1e15
print nfet_cgg_ff
print nfet_cdrain_ff
print pfet_cgg_ff
print pfet_cdrain_ff
.endc
.end
