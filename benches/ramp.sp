* originbias ramp bench
.param tramp=10u
.param vs2_final={max(vdd - 0.1, 2.2)}

* ramp order, 0 for both together, 1 for vs1 fast and vs2 over 100 us,
* 2 for vs1 over 100 us and vs2 fast
.param order=0
.param tramp1={tramp + (order == 2 ? 100u - tramp : 0)}
.param tramp2={tramp + (order == 1 ? 100u - tramp : 0)}

* Select the source that is higher while the search runs, as the port rule asks
.param sel_first={order == 2 ? 1 : 0}
.param sel_last={sel_first}

* start when the higher source passes 2.2 V
.param tstart={order == 2 ? tramp2 * 2.2 / vs2_final : tramp1 * 2.2 / vdd}
.param tstop={max(tstart + 67u, max(tramp1, tramp2) + 10u)}
.param clock_cycles={ceil((tstart + 58u) / 1u)}
.param tsel={tstop}
.param tback={tstop + 1u}
.param vref_v=0.6

.include harness.inc

* device under test
Xdut vs1 vs2 vddl 0 sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_cosim

* both sources from 0 V, vs1 the higher once both are up
Vvs1 vs1_source 0 pwl(0 0 {tramp1} {vdd})
Rvs1 vs1_source vs1 2
Vvs2 vs2_source 0 pwl(0 0 {tramp2} {vs2_final})
Rvs2 vs2_source vs2 2

.tran 0.2u {tstop} 0 {step_cap}

.control
set wr_vecnames
set wr_singlescale
save v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
run
wrdata ramp.txt v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
.endc
.end
