* preamp and StrongARM comparator
.options method=gear reltol=1e-4 gmin=1e-12

* supply ramps
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdda 2
Vlogic logic 0 pwl(0 0 10u {vddl})
Rlogic logic vddl 2

* pbias and pcasc stand-ins, 1 uA each
Ibias pbias 0 dc 0 pwl(0 0 10u 1u)
XSBP pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
XSCP1 cascmid pcasc vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
XSCP2 pcasc pcasc cascmid vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
Icasc pcasc 0 dc 0 pwl(0 0 10u 1u)
XSCB pbias vdda cap_cmim w=20u l=20u
XSCC pcasc vdda cap_cmim w=20u l=20u

* enable from a level shifter stand-in
Ren en vdda 1k
Renn enn 0 1k
Cen en 0 5f
Cenn enn 0 5f

* vref network
Vref reference 0 0.6
Rref reference vref 1k
Cref vref 0 10p

* ical network, driven 2 mV above vref, then 2 mV below at 21 us and above again at 31 us
Ical 0 ical dc 0 pwl(0 0 10u 10.0333u 21u 10.0333u 21.01u 9.9667u 31u 9.9667u 31.01u 10.0333u)
Rical ical 0 60k
Cical ical 0 5p

* clock
* Hold the clock high from 20 to 25 us and from 30 to 35 us, so that each measured decision
* meets a settled 2 mV input and follows a decision of the other sign.
Vclockhigh clockhigh 0 {vddl}
Vtrain1 clocktrain2 clockhigh pulse(0 {-vddl} 12.5u 2n 2n 498n 1u 8)
Vtrain2 clocktrain3 clocktrain2 pulse(0 {-vddl} 25.5u 2n 2n 498n 1u 5)
Vtrain3 clockgen clocktrain3 pulse(0 {-vddl} 35.5u 2n 2n 498n 1u 5)
Rclock clockgen clk 100

* comparator
XPRE vdda vref ical outp outn pbias pcasc en enn 0 preamp
XARM vddl clk outp outn comp 0 strongarm

* flip-flop input load
Ccomp comp 0 5f

.save v(clk) v(comp) v(outp) v(outn) v(ical) v(vref) v(vddl)

.control
* Cap the step at 2 ns, since with a 10 ns cap a Newton step ran away at the
* clock edge of 15.5 us at ss, -40 C, 2.2 V with bcs passives (design notes).
tran 1n 40u 0 2n

let logic = v(vddl)[length(v(vddl)) - 1]
let half = logic / 2
let high = logic * 0.9
let low = logic * 0.1

* preamp figures in the quiet windows, clock held high
let above = (time ge 34u) * (time le 35u)
let below = (time ge 24u) * (time le 25u)
let input = v(vref) - v(ical)
let output = v(outp) - v(outn)
let middle = (v(outp) + v(outn)) / 2
let input_below = mean(input * below) / mean(below)
let input_above = mean(input * above) / mean(above)
let output_below = mean(output * below) / mean(below)
let output_above = mean(output * above) / mean(above)
let gain_dc = (output_below - output_above) / (input_below - input_above)
let cm_below = mean(middle * below) / mean(below)
let cm_above = mean(middle * above) / mean(above)
let cm = (cm_below + cm_above) / 2
echo "input $&input_below V gives $&output_below V, input $&input_above V gives $&output_above V"
let outputs = vecmax(v(outp)) 
let highest = vecmax(v(outn))
if outputs > highest
  let highest = outputs
end
echo "highest preamp output after start-up $&highest V"

* decisions, ical below vref at 25.5 us and above it at 35.5 us
meas tran fall_below when v(clk)=half fall=1 td=25u
meas tran comp_rise when v(comp)=high rise=1 td=25.4u
meas tran fall_above when v(clk)=half fall=1 td=35u
meas tran comp_fall when v(comp)=low fall=1 td=35.4u
let decide_below = (comp_rise - fall_below) * 1e9
let decide_above = (comp_fall - fall_above) * 1e9
let decide = decide_below
if decide_above > decide
  let decide = decide_above
end
echo "decision below vref $&decide_below ns, above vref $&decide_above ns"

* held levels just before the next falling edges
meas tran comp_before_below find v(comp) at=25.4u
meas tran comp_held_below find v(comp) at=29.45u
meas tran comp_held_above find v(comp) at=39.45u
let right = (comp_before_below lt low) * (comp_held_below gt high) * (comp_held_above lt low)

* kickback against the settled level with the clock held
let quiet_below = mean(v(ical) * below) / mean(below)
let quiet_above = mean(v(ical) * above) / mean(above)
let clocked_below = (time ge 25.4u) * (time le 29.9u)
let clocked_above = (time ge 35.4u) * (time le 39.9u)
let kick_below = vecmax(abs(v(ical) - quiet_below) * clocked_below) * 1000
let kick_above = vecmax(abs(v(ical) - quiet_above) * clocked_above) * 1000
let kick = kick_below
if kick_above > kick
  let kick = kick_above
end

* print the figures
echo "preamp_cm_v = $&cm"
echo "gain = $&gain_dc"
if decide_below > 0
  if decide_above > 0
    echo "decide_ns = $&decide"
  end
end
echo "correct = $&right"
echo "kickback_mv = $&kick"
.endc
.end
