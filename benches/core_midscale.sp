* drawn core, untrimmed mid-scale current
* The DAC's current flows into itrim, held at the fan-out master's level.
.options method=gear reltol=1e-4 gmin=1e-12

* sources rise in 10 us, vs1 selected
.param vddl=1.2
VS1 vs1_source 0 PWL(0 0 10u {vdd})
RS1 vs1_source vs1 2
VS2 vs2_source 0 PWL(0 0 10u {vdd})
RS2 vs2_source vs2 2
VVDDL vddl_source 0 PWL(0 0 2u {vddl})
RVDDL vddl_source vddl 2
VSEL sel 0 0

* code 31 or 32 on the vddl side, round and cal_en low
.param msb=0
.param low={1-msb}
VC0 code0 0 {low*vddl}
VC1 code1 0 {low*vddl}
VC2 code2 0 {low*vddl}
VC3 code3 0 {low*vddl}
VC4 code4 0 {low*vddl}
VC5 code5 0 {msb*vddl}
VROUND round 0 0
VCAL cal_en 0 0

* core under test, itrim held at the fan-out master's level
Xdut vs1 vs2 vddl 0 sel code0 code1 code2 code3 code4 code5 round cal_en
+ vdda vwell pbias pcasc itrim cal_high cal_highn core
VTRIM itrim 0 1.05

* cal_en's shifter outputs drive the fan-out switch gates
CCAL cal_high 0 50f
CCALN cal_highn 0 50f

.save i(vtrim)

.control
* Cap the step at 20 ns, since without a cap a run at the slow corner can stop
* with a time step too small while the sources rise.
* code 31
alterparam msb = 0
reset
tran 50n 40u 0 20n
let i31 = -1
meas tran i31 avg i(vtrim) from=35u to=40u
set first = "$&i31"

* code 32
alterparam msb = 1
reset
tran 50n 40u 0 20n
let i32 = -1
meas tran i32 avg i(vtrim) from=35u to=40u
let i31 = $first

* Print nothing unless both currents were measured.
if i31 > 0 and i32 > 0
  let midscale = (i31 + i32)/2*1e6
  echo "midscale_ua = $&midscale"
end
.endc
.end
