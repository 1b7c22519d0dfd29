* azloop_cells: the auto-zero loop of kedcol_amp, three kedcol_tg and kedcol_mim_cs wired as the column, by double injection
* tests/azloop.rs runs it as signoff runs a bench, beside kedcol azloop on the whole kedcol_cmp.
.param vdd=3.3 cload=2p

* the column in the auto-zero phase, with ideal switch phases
Xamp vdd 0 vref inn out pd kedcol_amp
XS1 vdd 0 out inn_s1 zero zero_b kedcol_tg
XCS inn plate kedcol_mim_cs
XS2 vdd 0 plate vref zero zero_b kedcol_tg
XS3 vdd 0 plate vin track track_b kedcol_tg
Vzero zero 0 {vdd}
Vzero_b zero_b 0 0
Vtrack track 0 0
Vtrack_b track_b 0 {vdd}
Vdd vdd 0 {vdd}
Vref vref 0 1.65
Vin vin 0 1.65
Vpd pd 0 0
Cload out 0 {cload}

* injection across the split at S1's terminal
Vazloop inn inn_s1 dc 0 ac 1
Iazloop 0 inn dc 0 ac 0

.control
set num_threads=1

* voltage injection in series
ac dec 50 1 1G
let tv = -v(inn_s1) / v(inn)

* current injection into INN, the series source shorted
alter @vazloop[acmag] = 0
alter @iazloop[acmag] = 1
ac dec 50 1 1G
let returned = i(vazloop)
let ti = returned / (1 - returned)
let tv = ac1.tv

set wr_singlescale
set wr_vecnames
wrdata azloop.txt tv ti
.endc
.end
