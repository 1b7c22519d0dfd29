* rails_bank16: kedcol_bank16 with wire resistance, fed at both ends, every column a follower of VREF after power-down
.param vdd=3.3 cload=2p vref=1.65 t_pd=10n t_end=800n t_settled=700n
* for .control as well
.csparam t_end={t_end}
.csparam t_settled={t_settled}

* The fed copy of the extraction takes the right ends of VDD and VSS as ports of their own.
Xbank vdd vss vref pd az azb vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd_right vss_right
+ kedcol_bank16_fed
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_right vdd_right 0 {vdd}
Vss_right vss_right 0 0
Vref vref 0 {vref}
Vaz az 0 {vdd}
Vazb azb 0 0
Vpd pd 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
Cload0 out0 0 {cload}
Cload1 out1 0 {cload}
Cload2 out2 0 {cload}
Cload3 out3 0 {cload}
Cload4 out4 0 {cload}
Cload5 out5 0 {cload}
Cload6 out6 0 {cload}
Cload7 out7 0 {cload}
Cload8 out8 0 {cload}
Cload9 out9 0 {cload}
Cload10 out10 0 {cload}
Cload11 out11 0 {cload}
Cload12 out12 0 {cload}
Cload13 out13 0 {cload}
Cload14 out14 0 {cload}
Cload15 out15 0 {cload}

* KLU, which factors this matrix of some 120,000 nodes in 0.03 s against 0.3 s for ngspice's own solver. Gear's
* method, since the trapezoidal rule rings on alternate steps once the followers settle, the supply current 7% apart.
.option klu method=gear

.control
set num_threads=1
save time i(vdd) i(vss) i(vdd_right) i(vss_right)
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
save v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
@SAVE@
tran 20n $&t_end 0 20n

let points = length(time)
let last = points - 1
let index = vector(points)
let settled = vecmax(index * (time le t_settled))

let idd_total_ua = -1e6 * (i(vdd)[last] + i(vdd_right)[last])
let iss_total_ua = 1e6 * (i(vss)[last] + i(vss_right)[last])
print idd_total_ua
print iss_total_ua
@READ@
.endc
.end
