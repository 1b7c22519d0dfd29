* pd: kedcol_amp as the wake bench's unity-gain follower at 1.65 V with PD high; VDD current
.param vdd=3.3 cload=2p vin=1.65

Xdut vdd 0 inp out out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 {vin}
Vpd pd 0 {vdd}
Cload out 0 {cload}

.control
set num_threads=1
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
