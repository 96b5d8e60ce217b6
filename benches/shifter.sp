* level shifter switching and hold

* supplies
Vvdda vdda_gen 0 pwl(0 0 10u {vdd} 40u {vdd} 54u {vmove} 60u {vmove} 74u {vdd})
Rvdda vdda_gen vdda 2
Vvddl vddl_gen 0 pwl(0 0 10u {vddl})
Rvddl vddl_gen vddl 2
.param vmove = {vdd < 2.9 ? vdd + 1.4 : vdd - 1.4}

* input with real edges
Vin in_gen 0 pwl(0 0 20u 0 20.002u {vddl} 30u {vddl} 30.002u 0 56u 0 56.002u {vddl})
Rin in_gen in 200
Cin in 0 5f

* device under test
.include ../circuits/level_shifter.sp
Xdut in out outn vdda vddl 0 level_shifter

* next stage, a steering switch gate
XMload1 vdda out vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMload2 vdda outn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1

.options method=gear reltol=1e-4 gmin=1e-12
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

.control
save v(in) v(out) v(outn) v(vdda)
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

* hold, out low while vdda moves out and high while it moves back
let t = time
let low_window = (t gt 40u) and (t lt 55.9u)
let high_window = (t gt 57u)
let out_low = vecmax(abs(v(out)) * low_window)
let outn_high = vecmax(abs(v(vdda) - v(outn)) * low_window)
let out_high = vecmax(abs(v(vdda) - v(out)) * high_window)
let outn_low = vecmax(abs(v(outn)) * high_window)
let hold_worst = out_low
if outn_high > hold_worst
  let hold_worst = outn_high
end
if out_high > hold_worst
  let hold_worst = out_high
end
if outn_low > hold_worst
  let hold_worst = outn_low
end
let hold_mv = hold_worst * 1e3
echo hold_mv = $&hold_mv
.endc
.end
