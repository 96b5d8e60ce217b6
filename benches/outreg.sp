* fanout output regulation
.options method=gear reltol=1e-4 gmin=1e-12

* supply ramp
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdda 2

* pbias and pcasc stand-ins, 1 uA each
Ibias pbias 0 dc 0 pwl(0 0 10u 1u)
XSBP pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
XSCP1 cascmid pcasc vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
XSCP2 pcasc pcasc cascmid vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
Icasc pcasc 0 dc 0 pwl(0 0 10u 1u)
XSCB pbias vdda cap_cmim w=20u l=20u
XSCC pcasc vdda cap_cmim w=20u l=20u

* itrim stand-in, 10 uA from an hv PMOS mirror
Itrim trimdiode 0 dc 0 pwl(0 0 10u 10u)
XSTD trimdiode trimdiode vdda vdda sg13_hv_pmos w=36u l=9u ng=1 m=1
XSTC itrim trimdiode vdda vdda sg13_hv_pmos w=36u l=9u ng=1 m=1

* cal_en low, cal_enn on vdda
Rcal_en cal_en 0 1k
Rcal_enn cal_enn vdda 1k
Ccal_en cal_en 0 5f
Ccal_enn cal_enn 0 5f

* output pins, each swept 0.49 to 1.0 V in turn
Vpin0 pin0 0 pwl(0 0.75 52u 0.75 57u 0.49 58u 0.49 68u 1.0 69u 1.0 74u 0.75)
Vpin1 pin1 0 pwl(0 0.75 77u 0.75 82u 0.49 83u 0.49 93u 1.0 94u 1.0 99u 0.75)
Vpin2 pin2 0 pwl(0 0.75 102u 0.75 107u 0.49 108u 0.49 118u 1.0 119u 1.0 124u 0.75)
Vpin3 pin3 0 pwl(0 0.75 127u 0.75 132u 0.49 133u 0.49 143u 1.0 144u 1.0 149u 0.75)
Vpin4 pin4 0 pwl(0 0.75 152u 0.75 157u 0.49 158u 0.49 168u 1.0 169u 1.0 174u 0.75)
Vpin5 pin5 0 pwl(0 0.75 177u 0.75 182u 0.49 183u 0.49 193u 1.0 194u 1.0 199u 0.75)
Rpin0 pin0 iout0 100
Rpin1 pin1 iout1 100
Rpin2 pin2 iout2 100
Rpin3 pin3 iout3 100
Rpin4 pin4 iout4 100
Rpin5 pin5 iout5 100

* external network at ical
Rical ical 0 60k
Cical ical 0 5p

* fan-out tracking
Rtrack track vdda 1k
XDUT vdda itrim pbias pcasc cal_en cal_enn track iout0 iout1 iout2 iout3 iout4 iout5 ical 0 fanout

.save i(Vpin0) i(Vpin1) i(Vpin2) i(Vpin3) i(Vpin4) i(Vpin5) v(itrim) v(ical)

.control
tran 20n 200u 0 100n

* find the worst move of each output
let worst = 0
let lowest = 1
let k = 0
let start = 50u
dowhile k < 6
  if k = 0
    let current = -i(Vpin0)
  end
  if k = 1
    let current = -i(Vpin1)
  end
  if k = 2
    let current = -i(Vpin2)
  end
  if k = 3
    let current = -i(Vpin3)
  end
  if k = 4
    let current = -i(Vpin4)
  end
  if k = 5
    let current = -i(Vpin5)
  end

  * reference window at 0.75 V, then the sweep window
  let held = (time ge start + 1u) * (time le start + 2u)
  let swept = (time ge start + 2u) * (time le start + 24u)
  let reference = mean(current * held) / mean(held)
  let move = vecmax(abs(current - reference) * swept) / reference * 100
  echo "output $&k: $&reference A at 0.75 V, moves $&move %"
  if move > worst
    let worst = move
  end
  if reference < lowest
    let lowest = reference
  end
  let k = k + 1
  let start = start + 25u
end

* report only a figure from a live mirror
let ical_end = v(ical)[length(v(ical)) - 1]
let itrim_end = v(itrim)[length(v(itrim)) - 1]
echo "master node at $&itrim_end V, ical at $&ical_end V with cal_en low"
if lowest > 5u
  echo "move_pct = $&worst"
end
.endc
.end
