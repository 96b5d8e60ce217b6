* multiplexer power-up in every order
.include ../circuits/supply_mux.sp
.include ../circuits/mux_well.sp

* timing of the run, the ramp of each source and which rises first
*   1  both on 10 us ramps together         7  vs1 first, both on 100 us
*   2  both on 100 us ramps together        8  vs2 first, both on 100 us
*   3  vs1 on 10 us, vs2 on 100 us          9  vs1 alone on 10 us, vs2 at 0 V
*   4  vs1 on 100 us, vs2 on 10 us         10  vs2 alone on 10 us, vs1 at 0 V
*   5  vs1 first, both on 10 us            11  vs1 alone on 100 us
*   6  vs2 first, both on 10 us            12  vs2 alone on 100 us
*  13  both on 10 ms ramps together, without vddl
*  14  both on 10 us ramps together, vddl falling to 0 V in 100 ns at 40 us
.param timing=1
.param rise1={timing == 13 ? 10m : (timing == 2 || timing == 4 || timing == 7 || timing == 8 || timing == 11) ? 100u : 10u}
.param rise2={timing == 13 ? 10m : (timing == 2 || timing == 3 || timing == 7 || timing == 8 || timing == 12) ? 100u : 10u}
.param logic={timing == 13 ? 0 : 1}

* Remove vddl at 40 us in timing 14, and otherwise at 1 s, past the end of every run.
.param lost={timing == 14 ? 40u : 1}

* Start the second source of a sequence once the first has settled.
.param start1={(timing == 6 || timing == 8) ? 22u + rise2 : 2u}
.param start2={(timing == 5 || timing == 7) ? 22u + rise1 : 2u}
.param tstop={timing == 14 ? 60u : max(start1 + rise1, start2 + rise2) + 30u}

* levels, 1 for both at 3.6 V, 2 for vs1 at 3.6 V and vs2 at 2.2 V,
* 3 for the reverse, 4 for both at 2.2 V
* Put vs2 10 mV below vs1 where both rise to the same level, since
* identical sources hold the comparator at its metastable point, where
* ngspice stops.
.param pair=1
.param high1={pair == 1 || pair == 2}
.param high2={pair == 1 || pair == 3}
.param level1={(timing == 10 || timing == 12) ? 0 : high1 ? 3.6 : 2.2}
.param level2={(timing == 9 || timing == 11) ? 0 : (high2 ? 3.6 : 2.2) - (high1 == high2 ? 0.01 : 0)}

* sel on the higher source, vs1 when they are equal, or with lower=1 on the other
.param lower=0
.param sel2={lower > 0 ? level2 <= level1 : level2 > level1}

* sources behind 2 Ohm
Vs1 s1_gen 0 pwl(0 0 {start1} 0 {start1 + rise1} {level1})
Rs1 s1_gen s1 2
Vs2 s2_gen 0 pwl(0 0 {start2} 0 {start2 + rise2} {level2})
Rs2 s2_gen s2 2

* logic supply and sel, present before the sources rise, and in timing 14
* removed after the power-up
Vvddl vddl_gen 0 pwl(0 0 1u {logic * vddl} {lost} {logic * vddl} {lost + 100n} 0)
Rvddl vddl_gen vddl 2
Vsel sel_gen 0 pwl(0 0 1u {logic * sel2 * vddl} {lost} {logic * sel2 * vddl} {lost + 100n} 0)
Rsel sel_gen sel 1k

* multiplexer with its well junctions, and a load like the IP's, about 25 uA
* at vdd with 3 pF, or in timings 13 and 14 the power-off rows' vdd/30 uA
Xdut s1 s2 sel vddl vdda vwell 0 supply_mux
Xdut_well s1 s2 vdda vwell 0 supply_mux_well
Rload vdda 0 {(timing == 13 || timing == 14) ? vdd / 30u : vdd / 25u}
Cload vdda 0 3p

.options method=gear reltol=1e-4 gmin=1e-12
.csparam tstop_value={tstop}
.csparam logic_value={logic}
.csparam lost_value={lost}
.csparam both_value={level1 * level2 > 0}
.csparam rload_value={vdd / 30u}

.control
save i(vs1) i(vs2) v(s1) v(s2) v(vdda)

* Take smaller steps on the 10 ms ramps and where vddl falls, since longer
* ones stop ngspice at the well's junction there.
let step = tstop_value / 5000
if (logic_value < 1) or (lost_value < 1)
  let step = tstop_value / 20000
end
tran $&step $&tstop_value

if lost_value < 1
  * load current 10 us after vddl has fallen
  let fallen = lost_value + 10.1u
  meas tran lost_level find v(vdda) at=$&fallen
  let lost_ua = lost_level / rload_value * 1e6
  echo lost_ua = $&lost_ua
else
  if logic_value > 0
    * largest current into either source over the whole power-up
    let into = vecmax(i(vs1))
    if vecmax(i(vs2)) > into
      let into = vecmax(i(vs2))
    end
    let backflow_ua = into * 1e6
    echo backflow_ua = $&backflow_ua

    * steady current into the lower source once both are up
    if both_value > 0
      let settled = tstop_value - 5u
      meas tran into1 avg i(vs1) from=$&settled to=$&tstop_value
      meas tran into2 avg i(vs2) from=$&settled to=$&tstop_value
      meas tran up1 find v(s1) at=$&settled
      meas tran up2 find v(s2) at=$&settled
      let into_lower = into2
      if up1 < up2
        let into_lower = into1
      end
      let lower_na = into_lower * 1e9
      echo lower_na = $&lower_na
    end
  else
    * load current without vddl once the higher source passes 0.5 V
    let up = (v(s1) gt 0.5) or (v(s2) gt 0.5)
    let off_ua = vecmax(v(vdda) * up) / rload_value * 1e6
    echo off_ua = $&off_ua
  end
end
.endc
.end
