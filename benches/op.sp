* op: kedcol_amp as a unity-gain follower at 1.65 V, powered up; total VDD current
.param vdd=3.3 cload=2p vin=1.65

Xdut vdd 0 inp out out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 {vin}
Vpd pd 0 0
Cload out 0 {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
