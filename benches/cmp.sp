* cmp: trip offset of kedcol_amp with M1's threshold 5% high and M2's 5% low, open loop and after input offset storage
.param vdd=3.3 cload=2p vref=1.65 span=30m ramp=30u step=10n
.param tzero=2u gap=20n tramp={tzero + 2 * gap + 60n}
* for .control as well
.csparam step={step}
.csparam tramp={tramp}
.csparam ttop={tramp + ramp}
.csparam tend={tramp + 2 * ramp + 0.1u}
.csparam tstop={tramp + 2 * ramp + 0.2u}
.csparam half={vdd / 2}
.csparam vref_v={vref}

* A unit nfet, whose threshold at the run's corner sets the split
Xunit unit_d unit_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1
Vunitd unit_d 0 {vref}
Vunitg unit_g 0 {vref}

* The split as gate-series sources, set in .control: M1's gate (INN) sits below its input and M2's (INP) above.

* Open loop: VIN2 at 1.65 V on the INP side, VIN1 swept on the INN side
Xraw vdd 0 raw_inp raw_inn raw_out pd kedcol_amp
Vin1 vin1 0 dc {vref}
Vin2 vin2 0 dc {vref}
Vsplit1 vin1 raw_inn dc 0
Vsplit2 raw_inp vin2 dc 0
Craw raw_out 0 {cload}

* Input offset storage on Cs: S1 closes OUT to the inverting side and S2 puts Cs on VREF while zero is high, S3
* puts Cs on VIN while track is high. The run starts in the AZ phase.
* This amplifier is held in power-down through the DC sweeps, which its follower loop slows tenfold or more, and
* wakes for the transient.
Xstored vdd 0 inp inn out pd_stored kedcol_amp
Vpd_stored pd_stored 0 {vdd}
Vsplit3 minus inn dc 0
Vsplit4 inp vref dc 0
XCS minus plate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mult=10
XS1N minus zero out 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XS1P minus zero_b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XS2N plate zero vref 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XS2P plate zero_b vref vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XS3N plate track vin 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2
XS3P plate track_b vin vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2
Vzero zero 0 pwl(0 {vdd} {tzero} {vdd} {tzero + 1n} 0)
Vzero_b zero_b 0 pwl(0 0 {tzero} 0 {tzero + 1n} {vdd})
Vtrack track 0 pwl(0 0 {tzero + gap} 0 {tzero + gap + 1n} {vdd})
Vtrack_b track_b 0 pwl(0 {vdd} {tzero + gap} {vdd} {tzero + gap + 1n} 0)
Vin vin 0 pwl(0 {vref - span} {tramp} {vref - span} {tramp + ramp} {vref + span} {tramp + 2 * ramp} {vref - span})
Vref vref 0 {vref}
Cload out 0 {cload}

Vdd vdd 0 {vdd}
Vpd pd 0 0

.control
set num_threads=1

* Threshold of the unit: the tangent of steepest sqrt(Id) against VGS, VDS at mid-supply
dc vunitg 0 2.4 10m
let root = sqrt(abs(i(vunitd)))
let slope = deriv(root)
let points = length(root)
let index = vector(points)
let steepest = vecmax(index * (slope eq vecmax(slope)))
let vth0_v = v(unit_g)[steepest] - root[steepest] / slope[steepest]
if (vth0_v lt 0.3) or (vth0_v gt 1.5)
  echo "Error: the unit nfet's threshold reads $&vth0_v V, so the split would be wrong"
end
print vth0_v
let split_v = 0.05 * vth0_v
alter vsplit1 dc = $&split_v
alter vsplit2 dc = $&split_v
alter vsplit3 dc = $&split_v
alter vsplit4 dc = $&split_v

* Open loop: VIN1 where OUT falls through mid-supply, sweeps in steps of 1 mV about the split and then of 10 uV
* between the two points of the first about the crossing
let low = vref_v + 2 * split_v - 0.05
let high = vref_v + 2 * split_v + 0.05
foreach step 1e-3 1e-5
  dc vin1 $&low $&high $step
  let out = v(raw_out)
  let points = length(out)
  let index = vector(points)
  let after = vecmin(index + points * (out gt half))
  if (after eq 0) or (after ge points)
    echo "Error: OUT does not fall through $&half V for VIN1 from $&low V to $&high V in steps of $step V"
  end
  let low = v(vin1)[after - 1]
  let high = v(vin1)[after]
end
let x = (half - out[after - 1]) / (out[after] - out[after - 1])
let vin1_v = low + x * (high - low)
let vos_raw_mv = (vin1_v - vref_v) * 1000
print vos_raw_mv

* Stored: the AZ phase, then VIN ramps up and back down about VREF. reltol is the ios bench's, so that the two
* residuals compare; the default reads 8 uV lower at tt.
option reltol=1e-5
alter vpd_stored dc = 0
tran $&step $&tstop 0 $&step
meas tran vin_up_v find v(vin) when v(out)=$&half fall=1 from=$&tramp to=$&ttop
meas tran vin_down_v find v(vin) when v(out)=$&half rise=1 from=$&ttop
meas tran out_top_v find v(out) at=$&ttop
meas tran out_end_v find v(out) at=$&tend
if (out_top_v gt half) or (out_end_v lt half)
  echo "Error: OUT is $&out_top_v V at the ramp's top and $&out_end_v V at its end, so the ramp does not cross the trip point both ways"
end
let vos_ios_mv = ((vin_up_v + vin_down_v) / 2 - vref_v) * 1000
print vos_ios_mv
.endc
.end
