* fan-out hold through sel moves
.options method=gear reltol=1e-4 gmin=1e-12

* Move sel three times. At 40 us sel rises with vdda steady at the corner's supply.
* vdda then ramps to 3.6 V. At 90 us sel falls and vdda steps to 2.2 V 100 ns later,
* after sel_late has crossed, and at 100 us sel rises and vdda steps back. At 130 us
* sel pulses high for 10 ns, shorter than the timer's delay, with vdda steady.
* The hold switch counts as open once its gate falls below itrim, its lower terminal.
* The output is the mean of the six. Its step at an engagement compares 50 to 95 ns
* after the edge, before vdda moves, with the 0.5 us before it, and its step at a
* release compares 50 to 150 ns after it with the 0.3 us before it. The droop
* compares the end of a hold with its start.

* supplies
Vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 3.6 90.1u 3.6 90.12u 2.2 100.1u 2.2 100.12u 3.6)
Rsupply supply vdda 2
* Give vdda the multiplexer's 2.7 pF of decoupling. Without it the run stopped at
* the first release with a time step too small at vdda.
Csupply vdda 0 2.7p
Vlogic logic 0 pwl(0 0 10u {vddl})
Rlogic logic vddl 2
Clogic vddl 0 10p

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

* Couple itrim to vdda as the drawn core's wiring does, so that a step of vdda kicks it.
XCK itrim vdda cparasitic c=229f

* calibration over, cal_en low and cal_enn on vdda
Rcal_en cal_en 0 1k
Rcal_enn cal_enn vdda 1k
Ccal_en cal_en 0 5f
Ccal_enn cal_enn 0 5f

* sel from the radio's pin driver
Vsel selsource 0 pwl(0 0 40u 0 40.001u {vddl} 90u {vddl} 90.001u 0 100u 0 100.001u {vddl}
+ 130u {vddl} 130.001u 0 130.01u 0 130.011u {vddl})
Rsel selsource sel 1k
Csel sel 0 10f

* multiplexer's select input on sel_late
Csel_late sel_late 0 20f

* timer and fan-out, the timer's vdda through its own meter
Vtimer vdda timer_vdda 0
Xtimer sel vddl timer_vdda 0 sel_late track hold_timer
XDUT vdda itrim pbias pcasc cal_en cal_enn track iout0 iout1 iout2 iout3 iout4 iout5 ical 0 fanout

* outputs at 0.75 V through 100 Ohm
Vpin pin 0 0.75
Rpin0 pin iout0 100
Rpin1 pin iout1 100
Rpin2 pin iout2 100
Rpin3 pin iout3 100
Rpin4 pin iout4 100
Rpin5 pin iout5 100

* external network at ical
Rical ical 0 60k
Cical ical 0 5p

.save i(Vpin) i(Vlogic) i(Vtimer) v(vddl) v(itrim) v(xdut.holdgate) v(sel_late)

.control
tran 10n 150u 0 20n

* switch gate over its lower terminal, and the logic's half level
let output = -i(Vpin) / 6
let switch = v(xdut.holdgate) - v(itrim)
let logic = -1
meas tran logic find v(vddl) at=39u
let half = logic / 2

* timer's current at rest from vddl and vdda
let rest = -1
let drawn = abs(i(Vlogic)) + abs(i(Vtimer))
meas tran rest avg drawn from=35u to=39u

* every sel edge, in order
compose edges values 40u 90u 100u 130u 130.01u
let count = length(edges)

* Look for releases only when the last hold has ended, since a failed measure voids the run.
let ended = -1
meas tran ended find switch at=149.9u

* worst figures, printed only when measured
let lead = 1
let shortest = 1
let longest = -1
let pedestal = -1
let droop = -1
let excursion = -1
let engaged = -1
let last_off = -1

let k = 0
dowhile k < count
  let edge = edges[k]

  * engagement, when the switch is on at the edge
  let state = -1
  meas tran state find switch at=$&edge
  if state > 0
    let off = -1
    let late = -1
    let limit = edge + 1u
    let early = -1
    let moved = -1
    meas tran off when switch=0 fall=1 from=$&edge
    meas tran early find v(sel_late) at=$&edge
    meas tran moved find v(sel_late) at=$&limit
    if abs(moved - early) > half
      meas tran late when v(sel_late)=$&half cross=1 from=$&edge
    end
    if off > edge and off <> last_off
      let last_off = off
      echo "hold: edge at $&edge s, switch off $&off s, sel_late crosses $&late s"
      if late > edge
        let lead = min(lead, late - off)
      end
      let start = edge - 0.5u
      let settled = edge + 50n
      let stop = edge + 95n
      let before = -1
      let engaged = -1
      meas tran before avg output from=$&start to=$&edge
      meas tran engaged avg output from=$&settled to=$&stop
      let settled_engaged = settled
      if before > 0 and engaged > 0
        let step = abs(engaged / before - 1) * 100
        echo "hold: engagement step $&step %"
        let pedestal = max(pedestal, step)
      end
    end
  end

  * release, when it comes before the next edge
  let on = -1
  if ended > 0
    meas tran on when switch=0 rise=1 from=$&edge
  end
  let next = 1
  if k < count - 1
    let next = edges[k + 1]
  end
  if on > edge and on < next
    let duration = on - edge
    echo "hold: released $&duration s after the edge at $&edge s"
    let shortest = min(shortest, duration)
    let longest = max(longest, duration)
    let start = on - 0.3u
    let settled = on + 50n
    let stop = on + 150n
    let held = -1
    let released = -1
    meas tran held avg output from=$&start to=$&on
    meas tran released avg output from=$&settled to=$&stop
    if held > 0 and released > 0
      let step = abs(released / held - 1) * 100
      echo "hold: release step $&step %"
      let pedestal = max(pedestal, step)
    end
    if held > 0 and engaged > 0
      let drift = abs(held / engaged - 1) * 100
      echo "hold: drift over the hold $&drift %"
      let droop = max(droop, drift)
      let highest = -1
      let lowest = -1
      meas tran highest max output from=$&settled_engaged to=$&on
      meas tran lowest min output from=$&settled_engaged to=$&on
      let swing = max(highest / engaged - 1, 1 - lowest / engaged) * 100
      echo "hold: largest excursion over the hold $&swing %"
      let excursion = max(excursion, swing)
    end
  end
  let k = k + 1
end

* figures
if lead < 1
  let lead_ns = lead * 1e9
  echo "lead_ns = $&lead_ns"
end
if longest > 0
  let duration_min_us = shortest * 1e6
  let duration_max_us = longest * 1e6
  echo "duration_min_us = $&duration_min_us"
  echo "duration_max_us = $&duration_max_us"
end
if pedestal >= 0
  echo "pedestal_pct = $&pedestal"
end
if droop >= 0
  echo "droop_pct = $&droop"
end
if excursion >= 0
  echo "excursion_pct = $&excursion"
end
if rest >= 0
  let quiescent_na = rest * 1e9
  echo "quiescent_na = $&quiescent_na"
end
.endc
.end
