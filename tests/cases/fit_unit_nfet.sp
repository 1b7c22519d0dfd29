* fit_unit_nfet: ngspice .op of one kit nfet at the unit's W and L at six bias points, placed here and not by kedcol
* tests/fit.rs fills in each slot between @ signs in a copy in its own run folder and runs it with ngspice -b -n;
* the drain currents are the second simulation that the square-law table is compared with.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@

* The same fixed options as the fit's decks.
.temp @TEMP@
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

* One device per point, source on ground: VGS, VDS, and VSB from the source down to the bulk
X1 d1 g1 0 b1 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs1 g1 0 @VGS_1@
Vds1 d1 0 @VDS_1@
Vsb1 0 b1 @VSB_1@
X2 d2 g2 0 b2 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs2 g2 0 @VGS_2@
Vds2 d2 0 @VDS_2@
Vsb2 0 b2 @VSB_2@
X3 d3 g3 0 b3 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs3 g3 0 @VGS_3@
Vds3 d3 0 @VDS_3@
Vsb3 0 b3 @VSB_3@
X4 d4 g4 0 b4 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs4 g4 0 @VGS_4@
Vds4 d4 0 @VDS_4@
Vsb4 0 b4 @VSB_4@
X5 d5 g5 0 b5 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs5 g5 0 @VGS_5@
Vds5 d5 0 @VDS_5@
Vsb5 0 b5 @VSB_5@
X6 d6 g6 0 b6 sky130_fd_pr__nfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vgs6 g6 0 @VGS_6@
Vds6 d6 0 @VDS_6@
Vsb6 0 b6 @VSB_6@

.control
set num_threads=1
op
let id_1_ua = -i(vds1) * 1e6
let id_2_ua = -i(vds2) * 1e6
let id_3_ua = -i(vds3) * 1e6
let id_4_ua = -i(vds4) * 1e6
let id_5_ua = -i(vds5) * 1e6
let id_6_ua = -i(vds6) * 1e6
print id_1_ua id_2_ua id_3_ua id_4_ua id_5_ua id_6_ua
.endc
.end
