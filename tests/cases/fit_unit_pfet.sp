* fit_unit_pfet: ngspice .op of one kit pfet at the unit's W and L at six bias points, placed here and not by kedcol
* tests/fit.rs fills in each slot between @ signs in a copy in its own run folder and runs it with ngspice -b -n;
* the drain currents are the second simulation that the square-law table is compared with.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@

* The same fixed options as the fit's decks.
.temp @TEMP@
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12

* One device per point, source on the supply: VSG, VSD, and the bulk VSB above the source
Vs s 0 @VDD@
X1 d1 g1 s b1 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg1 s g1 @VGS_1@
Vsd1 s d1 @VDS_1@
Vbs1 b1 s @VSB_1@
X2 d2 g2 s b2 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg2 s g2 @VGS_2@
Vsd2 s d2 @VDS_2@
Vbs2 b2 s @VSB_2@
X3 d3 g3 s b3 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg3 s g3 @VGS_3@
Vsd3 s d3 @VDS_3@
Vbs3 b3 s @VSB_3@
X4 d4 g4 s b4 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg4 s g4 @VGS_4@
Vsd4 s d4 @VDS_4@
Vbs4 b4 s @VSB_4@
X5 d5 g5 s b5 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg5 s g5 @VGS_5@
Vsd5 s d5 @VDS_5@
Vbs5 b5 s @VSB_5@
X6 d6 g6 s b6 sky130_fd_pr__pfet_g5v0d10v5 w=@W@ l=@L@ m=1
Vsg6 s g6 @VGS_6@
Vsd6 s d6 @VDS_6@
Vbs6 b6 s @VSB_6@

.control
set num_threads=1
op
let id_1_ua = -i(vsd1) * 1e6
let id_2_ua = -i(vsd2) * 1e6
let id_3_ua = -i(vsd3) * 1e6
let id_4_ua = -i(vsd4) * 1e6
let id_5_ua = -i(vsd5) * 1e6
let id_6_ua = -i(vsd6) * 1e6
print id_1_ua id_2_ua id_3_ua id_4_ua id_5_ua id_6_ua
.endc
.end
