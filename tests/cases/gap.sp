* gap: charge that VIN gives the column while AZ and AZB are both low, VIN 0.5 V below VREF
.param vdd=3.3 cload=2p vref=1.65 vin=1.15
.param tpd=50n taz=120n tzero=2u gap=20n
.csparam gap_start={taz + tzero + 1n}
.csparam gap_end={taz + tzero + gap}
.csparam tstop={taz + tzero + gap + 100n}

Xdut vdd 0 vin vref out pd az azb kedcol_cmp
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 {vin}
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 1n} 0)
Vaz az 0 pwl(0 0 {taz} 0 {taz + 1n} {vdd} {taz + tzero} {vdd} {taz + tzero + 1n} 0)
Vazb azb 0 pwl(0 {vdd} {taz - gap} {vdd} {taz - gap + 1n} 0 {taz + tzero + gap} 0 {taz + tzero + gap + 1n} {vdd})
Cload out 0 {cload}

.control
set num_threads=1
tran 0.1n $&tstop 0 1n
meas tran gap_charge_c integ i(vin) from=$&gap_start to=$&gap_end
meas tran plate_start_v find v(xdut.xcol.plate) at=$&gap_start
meas tran plate_end_v find v(xdut.xcol.plate) at=$&gap_end
let gap_charge_fc = gap_charge_c * 1e15
let plate_move_mv = (plate_end_v - plate_start_v) * 1000
print gap_charge_fc
print plate_move_mv
.endc
.end
