* azpd: kedcol_cmp through power-down and wake-up, INN held in power-down and the first decisions after wake-up
.param vdd=3.3 cload=2p vref=1.65 swing=1 overdrive=5m
.param taz=0.2u tzero=2u tcompare=4u gap=20n period={tzero + tcompare + 2 * gap} early=50n
* The case, set in .control: PD falls in the first compare phase or early before the first AZ phase ends, and VIN
* settles below or above VREF as it falls.
.param late=0 side=-1
.param tpd={late ? taz + tzero - early : taz + tzero + gap + tcompare / 2}
* the run ends with the compare phase after the first AZ phase to begin after PD fell
.param tstop={taz + (floor((tpd - taz) / period) + 2) * period - gap}
* for .control as well
.csparam taz={taz}
.csparam gap={gap}
.csparam period={period}
.csparam tpd={tpd}
.csparam tstop={tstop}
.csparam half={vdd / 2}

* AZ phases of 2 us and compare phases of 4 us from the start, VIN 1 V below VREF until PD falls
Xdut vdd 0 vin vref out pd az azb kedcol_cmp
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 1n} 0)
Vaz az 0 pulse(0 {vdd} {taz} 1n 1n {tzero - 1n} {period})
Vazb azb 0 pulse({vdd} 0 {taz - gap} 1n 1n {tzero + 2 * gap - 1n} {period})
Vin vin 0 pwl(0 {vref - swing} {tpd} {vref - swing} {tpd + 1n} {vref + side * overdrive})
Cload out 0 {cload}

.control
set num_threads=1
set vinn_min = 1e9
foreach late 0 1
  foreach side -1 1
    alterparam late = $late
    alterparam side = $side
    reset
    tran 10n $&tstop 0 10n
    if $late eq 1
      set wake = late
    else
      set wake = compare
    end
    if $side lt 0
      set level = below
    else
      set level = above
    end

    * lowest INN over every case
    let inn = v(xdut.xcol.inn)
    let lowest = vecmin(inn)
    if lowest lt $vinn_min
      set vinn_min = "$&lowest"
    end

    * The first decision is the first compare phase after PD fell that ends with OUT off INN. While the hold keeps
    * S1 closed, OUT follows INN and no decision is made.
    let out = v(out)
    let index = vector(length(time))
    let phase = floor((tpd - taz + gap) / period) + 1
    let tend = taz + phase * period - gap
    let decided = 0
    let last = 0
    while (decided eq 0) and (tend le tstop + 1n)
      let last = vecmax(index * (time le tend))
      if abs(out[last] - inn[last]) gt 10m
        let decided = 1
      else
        let phase = phase + 1
        let tend = taz + phase * period - gap
      end
    end
    if decided eq 0
      echo "Error: OUT follows INN at the end of every compare phase from PD falling at $&tpd s to $&tstop s, so no decision is made"
    end

    * OUT read against vdd/2 at the phase's end, where it must have stayed on one side for the last 1 us
    let window = (time ge tend - 1u) * (time le tend)
    let crossing = vecmax(window * (out gt half)) * vecmax(window * (out le half))
    if decided and crossing
      echo "Error: OUT crosses vdd/2 in the last 1 us of the compare phase ending at $&tend s, so the decision ($wake, VIN $level VREF) cannot be read"
    end
    let vout = out[last]
    let right = decided * ((vout gt half) eq ($side lt 0))
    echo "decide_{$wake}_{$level} = $&right"
    echo "out_{$wake}_{$level}_v = $&vout"
  end
end
echo "vinn_min_v = $vinn_min"
.endc
.end
