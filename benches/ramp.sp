* originbias ramp bench
.param tramp=10u
.param vs2_final={max(vdd - 0.1, 2.2)}
.param tstart={tramp * 2.2 / vdd}
.param tstop={tstart + 70u}
.param clock_cycles={ceil((tstart + 52u) / 1u)}
.param sel_first=0
.param sel_last=0
.param tsel={tstop}
.param tback={tstop + 1u}
.param vref_v=0.6

.include harness.inc

* device under test
Xdut vs1 vs2 vddl 0 sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_cosim

* both sources from 0 V together, vs1 the higher
Vvs1 vs1_source 0 pwl(0 0 {tramp} {vdd})
Rvs1 vs1_source vs1 2
Vvs2 vs2_source 0 pwl(0 0 {tramp} {vs2_final})
Rvs2 vs2_source vs2 2

.options method=gear reltol=1e-3
.tran 0.2u {tstop}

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
