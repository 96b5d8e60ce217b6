* level shifter switching and hold

* supplies
Vvdda vdda_gen 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u {vmove} 60u {vmove} 60.01u {vdd})
Rvdda vdda_gen vdda 2
Vvddl vddl_gen 0 pwl(0 0 10u {vddl})
Rvddl vddl_gen vddl 2
.param vmove = {vdd < 2.9 ? vdd + 1.4 : vdd - 1.4}

* logic supply of the shifters that lose vddl at 35 us
Vvddl_lost vddl_lost_gen 0 pwl(0 0 10u {vddl} 35u {vddl} 35.1u 0)
Rvddl_lost vddl_lost_gen vddl_lost 2

* input with real edges
Vin in_gen 0 pwl(0 0 20u 0 20.002u {vddl} 30u {vddl} 30.002u 0 56u 0 56.002u {vddl})
Rin in_gen in 200
Cin in 0 5f

* device under test
.include ../circuits/level_shifter.sp
Xdut in out outn vdda vddl 0 level_shifter

* shifters that hold high and low while vddl is absent
Vin_high in_high_gen 0 pwl(0 0 20u 0 20.002u {vddl} 35u {vddl} 35.1u 0)
Rin_high in_high_gen in_high 200
Cin_high in_high 0 5f
Rin_low in_low 0 200
Cin_low in_low 0 5f
Xlost_high in_high out_high outn_high vdda vddl_lost 0 level_shifter
Xlost_low in_low out_low outn_low vdda vddl_lost 0 level_shifter

* their next stages
XMload3 vdda out_high vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMload4 vdda outn_high vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMload5 vdda out_low vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMload6 vdda outn_low vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1

* next stage, a steering switch gate
XMload1 vdda out vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMload2 vdda outn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1

.options method=gear reltol=1e-4 gmin=1e-12
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

.control
save v(in) v(out) v(outn) v(vdda) v(out_high) v(outn_high) v(out_low) v(outn_low)
tran 2n 80u

* delays
let rise_t = -1
let fall_t = -1
let in_half = vddl_level / 2
let out_half = vdd_level / 2
meas tran rise_t trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1 from=19u
meas tran fall_t trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1 from=29u
if rise_t > 0
  let rise_ns = rise_t * 1e9
  echo rise_ns = $&rise_ns
end
if fall_t > 0
  let fall_ns = fall_t * 1e9
  echo fall_ns = $&fall_ns
end

* hold with vddl, out low while vdda steps out and high while it steps back
let t = time
let low_window = (t gt 40u) and (t lt 55.9u)
let high_window = (t gt 57u)
let hold_worst = vecmax(abs(v(out)) * low_window)
let deviation = vecmax(abs(v(vdda) - v(outn)) * low_window)
if deviation > hold_worst
  let hold_worst = deviation
end
let deviation = vecmax(abs(v(vdda) - v(out)) * high_window)
if deviation > hold_worst
  let hold_worst = deviation
end
let deviation = vecmax(abs(v(outn)) * high_window)
if deviation > hold_worst
  let hold_worst = deviation
end
let hold_mv = hold_worst * 1e3
echo hold_mv = $&hold_mv

* hold without vddl, one shifter high and one low through both steps
let lost_window = t gt 36u
let lost_worst = vecmax(abs(v(vdda) - v(out_high)) * lost_window)
let deviation = vecmax(abs(v(outn_high)) * lost_window)
if deviation > lost_worst
  let lost_worst = deviation
end
let deviation = vecmax(abs(v(out_low)) * lost_window)
if deviation > lost_worst
  let lost_worst = deviation
end
let deviation = vecmax(abs(v(vdda) - v(outn_low)) * lost_window)
if deviation > lost_worst
  let lost_worst = deviation
end
let hold_lost_mv = lost_worst * 1e3
echo hold_lost_mv = $&hold_lost_mv
.endc
.end
