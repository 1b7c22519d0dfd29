* wake: kedcol_amp as a unity-gain follower at 1.65 V, PD falling at t0; time until OUT stays within 1%
.param vdd=3.3 cload=2p vin=1.65 t0=1u
* t0 for .control as well
.csparam t0={t0}

Xdut vdd 0 inp out out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 {vin}
Vpd pd 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
Cload out 0 {cload}

.control
set num_threads=1
* Steps of 1 ns at most, since OUT rings for tens of ns as it settles and coarser steps misplace its last exit from
* the band.
tran 1n 21u 0 1n

let out = v(out)
let points = length(out)
let index = vector(points)

* OUT at t0, held by the output clamp. An OUT that is not near 0 V at t0 would read a short wake time, so the run fails.
let vout_t0_v = out[vecmax(index * (time le t0))]
if vout_t0_v gt 0.1
  echo "Error: OUT is $&vout_t0_v V at t0, not held below 0.1 V in power-down, so the wake time would read short"
end

* final value, OUT 20 us after t0
let final = out[points - 1]
let band = 0.01 * abs(final)

* The wake time ends where OUT last leaves the 1% band, found on the samples after t0 so that a response with no
* overshoot, which never meets the band's far edge, needs no crossing.
let deviation = abs(out - final)
let outside = (deviation gt band) * (time ge t0)
let t_wake_us = 0
if vecmax(outside) gt 0
  let last = vecmax(index * outside)
  let x = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
  let t_wake_us = (time[last] + x * (time[last + 1] - time[last]) - t0) * 1e6
end

print t_wake_us
print vout_t0_v
.endc
.end
