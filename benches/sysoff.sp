* sysoff: systematic input offset of kedcol_amp, INN at 1.65 V and INP swept until OUT sits at 1.65 V
.param vdd=3.3 cload=2p vin=1.65
* for .control as well
.csparam vin_v={vin}

Xdut vdd 0 inp inn out pd kedcol_amp
Vdd vdd 0 {vdd}
Vinp inp 0 dc {vin}
Vinn inn 0 dc {vin}
Vpd pd 0 0
Cload out 0 {cload}

.control
set num_threads=1

* INP that puts OUT at 1.65 V: sweeps in steps of 1 mV, 10 uV and 0.1 uV, each between the two points of the one
* before about the crossing
let low = vin_v - 0.1
let high = vin_v + 0.1
foreach step 1e-3 1e-5 1e-7
  dc vinp $&low $&high $step
  let out = v(out)
  let points = length(out)
  let index = vector(points)
  let after = vecmin(index + points * (out lt vin_v))
  if (after eq 0) or (after ge points)
    echo "Error: OUT does not cross $&vin_v V for INP from $&low V to $&high V in steps of $step V"
  end
  let low = v(inp)[after - 1]
  let high = v(inp)[after]
end
let x = (vin_v - out[after - 1]) / (out[after] - out[after - 1])
let vinp_v = low + x * (high - low)

* The offset is what INP needs above INN, as the reference gives it at VIN2.
let vos_sys_uv = (vinp_v - vin_v) * 1e6
print vos_sys_uv
.endc
.end
