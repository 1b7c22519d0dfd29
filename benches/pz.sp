* pz: open-loop poles and zeros of kedcol_amp's differential response, INN held where OUT sits at 1.65 V
.param vdd=3.3 cload=2p vin=1.65

* No loop break: .pz through the ac bench's 1 TH and 1 F finds a spurious pair of roots near 1e-4 rad/s.
Xdut vdd 0 inp inn out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 dc {vin} ac 1
Vinn inn 0 dc {vin}
Vpd pd 0 0
Cload out 0 {cload}

.control
set num_threads=1
let vout_v = 1.65

* INN that puts OUT at 1.65 V: a coarse sweep, then a fine one between the two points about the crossing
dc vinn 1.55 1.75 1e-4
let out = v(out)
let points = length(out)
let index = vector(points)
let after = vecmin(index + points * (out gt vout_v))
if (after eq 0) or (after ge points)
  echo "Error: OUT does not cross 1.65 V for INN from 1.55 V to 1.75 V"
end
let low = v(inn)[after - 1]
let high = v(inn)[after]
dc vinn $&low $&high 1e-7
let out = v(out)
let points = length(out)
let index = vector(points)
let after = vecmin(index + points * (out gt vout_v))
let x = (vout_v - out[after - 1]) / (out[after] - out[after - 1])
let vinn_v = v(inn)[after - 1] + x * (v(inn)[after] - v(inn)[after - 1])
alter vinn dc = $&vinn_v
print vinn_v

* Roots in rad/s, written for kedcol roots. ngspice warns that its root search gives up after many trials; the
* roots that it keeps rebuild the ac bench's phase at the unity crossing within a degree at tt.
pz inp 0 out 0 vol pz
print all > roots.txt
.endc
.end
