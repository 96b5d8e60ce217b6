* originbias crossing bench
.param vcross=2.9
.param sel=0
.param tramp=10u
.param tstart={tramp * 2.2 / vcross}
.param tdone={6.5u + ceil((tstart - 6.5u) / 1u) * 1u + 53u}

* Start the sweep once the outputs have settled after done
.param tsweep={tdone + 11u}
.param tstop={tsweep + 30u}
.param clock_cycles={ceil((tstart + 58u) / 1u)}
.param sel_first={sel}
.param sel_last={sel}
.param tsel={tstop}
.param tback={tstop + 1u}
.param vref_v=0.6

.include harness.inc

* device under test
Xdut vs1 vs2 vddl 0 sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_cosim

* vs1 held at the crossing level, vs2 swept across it at 0.1 V/us and back
Vvs1 vs1_source 0 pwl(0 0 {tramp} {vcross})
Rvs1 vs1_source vs1 2
Vvs2 vs2_source 0 pwl(0 0 {tramp} 2.2 {tsweep} 2.2 {tsweep + 14u} 3.6 {tsweep + 28u} 2.2)
Rvs2 vs2_source vs2 2

.tran 0.2u {tstop} 0 {step_cap}

.control
set wr_vecnames
set wr_singlescale
save v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
run
wrdata crossing.txt v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
.endc
.end
