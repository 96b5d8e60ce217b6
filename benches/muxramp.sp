* multiplexer ramps, power-off, changeover and drop
.include ../circuits/supply_mux.sp
.include ../circuits/mux_well.sp

.param rload = {vdd / 30u}
.param rheavy = {vdd / 100u}

* logic supply for the powered cases
Vvddl vddl_gen 0 pwl(0 0 1u {vddl})
Rvddl vddl_gen vddl 2

* case 1, sources rise together to 3.0 and 2.9 V with vs2 selected
Vs1a s1a_gen 0 pwl(0 0 2u 0 12u 3.0)
Rs1a s1a_gen s1a 2
Vs2a s2a_gen 0 pwl(0 0 2u 0 12u 2.9)
Rs2a s2a_gen s2a 2
Vsela sela_gen 0 pwl(0 0 1u {vddl})
Rsela sela_gen sela 1k
Xramp s1a s2a sela vddl vddaa wella 0 supply_mux
Xramp_well s1a s2a vddaa wella 0 supply_mux_well
Rloada vddaa 0 {rload}
Cloada vddaa 0 1p

* case 2, no vddl and sel low
Vs1b s1b_gen 0 pwl(0 0 2u 0 12u {vdd})
Rs1b s1b_gen s1b 2
Vs2b s2b_gen 0 pwl(0 0 2u 0 12u {vdd - 0.1})
Rs2b s2b_gen s2b 2
Rvddlb vddlb 0 1k
Rselb selb 0 1k
Xoff s1b s2b selb vddlb vddab wellb 0 supply_mux
Xoff_well s1b s2b vddab wellb 0 supply_mux_well
Rloadb vddab 0 {rload}
Cloadb vddab 0 1p

* case 3, sel edges with sources at vdd and 2.9 V
Vs1c s1c_gen 0 pwl(0 0 2u 0 12u {vdd})
Rs1c s1c_gen s1c 2
Vs2c s2c_gen 0 pwl(0 0 2u 0 12u 2.9)
Rs2c s2c_gen s2c 2
Vselc selc_gen 0 pwl(0 0 20u 0 20.002u {vddl} 30u {vddl} 30.002u 0)
Rselc selc_gen selc 1k
Vvddlc vddlc_gen 0 pwl(0 0 1u {vddl})
Rvddlc vddlc_gen vddlc 2
Xedge s1c s2c selc vddlc vddac wellc 0 supply_mux
Xedge_well s1c s2c vddac wellc 0 supply_mux_well
Rloadc vddac 0 {rload}
Cloadc vddac 0 1p

* case 4, drop at 100 uA through either pass device
Vs1d s1d_gen 0 pwl(0 0 2u 0 12u {vdd})
Rs1d s1d_gen s1d 2
Vs2d s2d_gen 0 pwl(0 0 2u 0 12u {vdd})
Rs2d s2d_gen s2d 2
Rseld seld 0 1k
Xdrop1 s1d s2d seld vddl vddad1 welld1 0 supply_mux
Xdrop1_well s1d s2d vddad1 welld1 0 supply_mux_well
Rloadd1 vddad1 0 {rheavy}
Rsele sele_gen sele 1k
Vsele sele_gen 0 pwl(0 0 1u {vddl})
Xdrop2 s1d s2d sele vddl vddad2 welld2 0 supply_mux
Xdrop2_well s1d s2d vddad2 welld2 0 supply_mux_well
Rloadd2 vddad2 0 {rheavy}

.options method=gear reltol=1e-4 gmin=1e-12
.csparam rload_value={rload}

.control
save v(s1a) v(s2a) v(wella) v(vddaa) i(vs1a) i(vs2a)
save v(vddab) v(wellb)
save v(s1c) v(s2c) v(vddac) v(wellc) v(xedge.gate1) v(xedge.gate2) i(vs1c) i(vs2c) i(vvddlc)
save v(s1d) v(s2d) v(vddad1) v(vddad2)
tran 5n 40u

* case 1, current into either source and current from the deselected vs1
let t = time
let ramp_window = (t gt 2u) and (t lt 20u)
let into_s1 = vecmax(i(vs1a) * ramp_window)
let into_s2 = vecmax(i(vs2a) * ramp_window)
let bridge = into_s1
if into_s2 > bridge
  let bridge = into_s2
end
let bridge_ua = bridge * 1e6
echo bridge_ua = $&bridge_ua

* Judge the well and the deselected source once the higher source passes
* 1.5 V, where the reference starts, because below it no device is on.
let higher_a = (v(s1a) gt v(s2a)) * v(s1a) + (v(s1a) le v(s2a)) * v(s2a)
let live_window = ramp_window and (higher_a gt 1.5)
let deselected_ua = vecmax(-i(vs1a) * live_window) * 1e6
echo deselected_ua = $&deselected_ua
let ramp_droop_mv = vecmax((higher_a - v(wella)) * live_window) * 1e3
echo ramp_droop_mv = $&ramp_droop_mv

* case 2, load current with both pass devices off
let off_window = t gt 15u
let off_ua = vecmax(v(vddab) * off_window) / rload_value * 1e6
echo off_ua = $&off_ua

* case 3, each pass device counts as on while its gate is more than 0.5 V below its source
let drive1 = v(s1c) - v(xedge.gate1)
let drive2 = v(s2c) - v(xedge.gate2)
let break_up = -1
let make_up = -1
let break_down = -1
let make_down = -1
meas tran break_up when drive1=0.5 fall=1 from=19.9u
meas tran make_up when drive2=0.5 rise=1 from=19.9u
meas tran break_down when drive2=0.5 fall=1 from=29.9u
meas tran make_down when drive1=0.5 rise=1 from=29.9u
if (break_up > 0) and (make_up > 0) and (break_down > 0) and (make_down > 0)
  let gap_up = make_up - break_up
  let gap_down = make_down - break_down
  let gap = gap_up
  if gap_down > gap
    let gap = gap_down
  end
  let short = gap_up
  if gap_down < short
    let short = gap_down
  end
  let bbm_gap_ns = gap * 1e9
  let bbm_short_ns = short * 1e9
  echo bbm_gap_ns = $&bbm_gap_ns
  echo bbm_short_ns = $&bbm_short_ns
end

* case 3, fall of vdda below the lower of its settled levels
meas tran level_low find v(vddac) at=19.9u
meas tran level_high find v(vddac) at=29.9u
meas tran level_end find v(vddac) at=39.9u
meas tran dip_up min v(vddac) from=19.9u to=29.9u
meas tran dip_down min v(vddac) from=29.9u to=39.9u
let floor_up = level_low
if level_high < floor_up
  let floor_up = level_high
end
let floor_down = level_high
if level_end < floor_down
  let floor_down = level_end
end
let droop_up = floor_up - dip_up
let droop_down = floor_down - dip_down
let bbm_droop = droop_up
if droop_down > bbm_droop
  let bbm_droop = droop_down
end
let bbm_droop_mv = bbm_droop * 1e3
echo bbm_droop_mv = $&bbm_droop_mv

* case 3, quiescent current besides the load, before the first edge
meas tran supply1 avg i(vs1c) from=17u to=19.9u
meas tran supply2 avg i(vs2c) from=17u to=19.9u
meas tran logic avg i(vvddlc) from=17u to=19.9u
meas tran delivered avg v(vddac) from=17u to=19.9u
let iq_ua = (-supply1 - supply2 - logic - delivered / rload_value) * 1e6
echo iq_ua = $&iq_ua

* case 4, drop at 100 uA
let across1 = v(s1d) - v(vddad1)
let across2 = v(s2d) - v(vddad2)
meas tran drop1 find across1 at=39.9u
meas tran drop2 find across2 at=39.9u
let drop = drop1
if drop2 > drop
  let drop = drop2
end
let drop_mv = drop * 1e3
echo drop_mv = $&drop_mv
.endc
.end
