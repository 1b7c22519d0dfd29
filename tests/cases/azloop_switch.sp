* azloop_switch: on-resistance of kedcol_tg, closed, with both terminals at 1.65 V and 1 mV across
* tests/azloop.rs runs it as signoff runs a bench, beside the sizing's square-law figure.
.param vdd=3.3 cload=2p

Xs vdd 0 a b ph phb kedcol_tg
Vdd vdd 0 {vdd}
Vph ph 0 {vdd}
Vphb phb 0 0
Va a 0 1.6505
Vb b 0 1.6495

.control
set num_threads=1
op
let switch_kohm = 1m / abs(i(va)) / 1000
print switch_kohm
.endc
.end
