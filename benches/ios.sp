* ios: offset of kedcol_cmp after input offset storage, from the trip points of a slow ramp up and back down
.param vdd=3.3 cload=2p vref=1.65 span=30m ramp=30u step=20n
.param tpd=50n taz=120n tzero=2u gap=20n tramp={taz + tzero + 2 * gap + 60n}
* for .control as well
.csparam step={step}
.csparam tramp={tramp}
.csparam ttop={tramp + ramp}
.csparam tend={tramp + 2 * ramp}
.csparam tstop={tramp + 2 * ramp + 0.2u}
.csparam half={vdd / 2}
.csparam vref_v={vref}

* PD high from t = 0 holds OUT and INN at 0 V through S1; PD falls in a compare phase, then the 2 us AZ phase.
Xdut vdd 0 vin vref out pd az azb kedcol_cmp
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 1n} 0)
Vaz az 0 pwl(0 0 {taz} 0 {taz + 1n} {vdd} {taz + tzero} {vdd} {taz + tzero + 1n} 0)
Vazb azb 0 pwl(0 {vdd} {taz - gap} {vdd} {taz - gap + 1n} 0 {taz + tzero + gap} 0 {taz + tzero + gap + 1n} {vdd})
Vin vin 0 pwl(0 {vref - span} {tramp} {vref - span} {tramp + ramp} {vref + span} {tramp + 2 * ramp} {vref - span})
Cload out 0 {cload}

.control
set num_threads=1
* The residual after storage is a few tenths of a millivolt, which ngspice's default reltol moves by up to 0.16 mV.
option reltol=1e-5
tran $&step $&tstop 0 $&step

* OUT falls as VIN rises through the trip point, and rises as it comes back down. Each is looked for on its own
* half of the ramp, since OUT may still be rising from the follower's level as the ramp starts.
meas tran vin_up_v find v(vin) when v(out)=$&half fall=1 from=$&tramp to=$&ttop
meas tran vin_down_v find v(vin) when v(out)=$&half rise=1 from=$&ttop
meas tran out_top_v find v(out) at=$&ttop
meas tran out_end_v find v(out) at=$&tend
if (out_top_v gt half) or (out_end_v lt half)
  echo "Error: OUT is $&out_top_v V at the ramp's top and $&out_end_v V at its end, so the ramp does not cross the trip point both ways"
end
meas tran vinn_stored_v find v(xdut.xcol.inn) at=$&tramp

let vos_mv = ((vin_up_v + vin_down_v) / 2 - vref_v) * 1000
print vos_mv
.endc
.end
