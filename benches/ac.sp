* ac: open-loop gain and phase of kedcol_amp, its loop closed at DC only
.param vdd=3.3 cload=2p vin=1.65

* 1 TH from OUT to INN closes the loop at DC only, and 1 F holds INN at AC ground.
Xdut vdd 0 inp inn out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 dc {vin} ac 1
Vpd pd 0 0
Lbreak out inn 1T
Cbreak inn 0 1
Cload out 0 {cload}

.control
set num_threads=1
ac dec 50 0.1 1G

* open-loop gain and continuous phase
let gain = db(v(out) / (v(inp) - v(inn)))
let phase = 180 / pi * cph(v(out) / (v(inp) - v(inn)))
let logf = log10(real(frequency))
let points = length(gain)
let index = vector(points)
let gain_db = gain[0]

* Flat from 0.1 Hz to 1 Hz. The 1 Hz sample lies a rounding error above log f = 0, so the bound is half a step above.
let decade = (logf lt 0.01)
let droop_db = vecmax(decade * abs(gain - gain_db))
if droop_db gt 0.5
  echo "Error: the open-loop gain moves $&droop_db dB from 0.1 Hz to 1 Hz, more than 0.5 dB, so gain_db is not the DC gain"
end

* -3 dB frequency, first point below gain_db - 3 and linear in log f before it
let after = vecmin(index + points * (gain ge gain_db - 3))
if after ge points
  echo "Error: the open-loop gain does not fall by 3 dB below 1 GHz"
end
let before = after - 1
let x = (gain_db - 3 - gain[before]) / (gain[after] - gain[before])
let f_p1_hz = 10 ^ (logf[before] + x * (logf[after] - logf[before]))

* unity-gain crossing and the phase there
let after = vecmin(index + points * (gain ge 0))
if (after eq 0) or (after ge points)
  echo "Error: the open-loop gain does not fall through 0 dB from 0.1 Hz to 1 GHz"
end
let before = after - 1
let x = (0 - gain[before]) / (gain[after] - gain[before])
let ugbw_mhz = 10 ^ (logf[before] + x * (logf[after] - logf[before])) / 1e6
let pm_deg = 180 + phase[before] + x * (phase[after] - phase[before])

print gain_db
print pm_deg
print ugbw_mhz
print f_p1_hz
.endc
.end
