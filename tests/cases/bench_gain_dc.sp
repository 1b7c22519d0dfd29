* bench_gain_dc: open-loop DC gain of kedcol_amp from the slope of OUT against the differential input at OUT = 1.65 V
* tests/benches.rs runs it as signoff runs a bench, on the kedcol_amp of the default design, beside the ac bench.
.param vdd=3.3 cload=2p vin=1.65

* INP and INN at vin plus and minus half of vd
Xdut vdd 0 inp inn out pd kedcol_amp
Vdd vdd 0 {vdd}
Vcm cm 0 {vin}
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Vpd pd 0 0
Cload out 0 {cload}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* coarse sweep for the input at which OUT crosses 1.65 V
dc vd -50m 50m 10u
let out = v(out)
let points = length(out)
let index = vector(points)
let after = vecmin(index + points * (out lt 1.65))
if (after eq 0) or (after ge points)
  echo "Error: OUT does not cross 1.65 V for vd from -50 mV to 50 mV"
end
let before = after - 1
let vd_mid = v(vd)[before] + (1.65 - out[before]) / (out[after] - out[before]) * (v(vd)[after] - v(vd)[before])
let vd_mid_uv = vd_mid * 1e6
print vd_mid_uv
let start = vd_mid - 10u
let stop = vd_mid + 10u

* fine sweep, slope at the crossing over +-2 uV
dc vd $&start $&stop 0.1u
let out = v(out)
let points = length(out)
let index = vector(points)
let after = vecmin(index + points * (out lt 1.65))
let slope = (out[after + 20] - out[after - 20]) / (v(vd)[after + 20] - v(vd)[after - 20])
let gain_dc_db = db(slope)
print gain_dc_db
.endc
.end
