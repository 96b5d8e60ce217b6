* originbias system stimulus
.param vref_v=0.6
.param vs2_final=2.9
.param tramp=10u
.param tstart={tramp * 2.2 / max(vdd, vs2_final)}
.param sel_delay=61u
.param sel_return=0
.param tsel={tstart + sel_delay}
.param tback={sel_return ? tsel + 8u : tsel + 1}
.param tdone={sel_delay < 54u ? tsel + 58u : tstart + 58u}
.param tstop={max(tdone + 8u, tsel + 10u + 8u * sel_return)}
.param clock_cycles={ceil(tdone / 1u)}
.param sel_first=0
.param sel_last=1

* sources from 0 V, vs1 at the corner's supply
Vvs1 vs1_source 0 pwl(0 0 {tramp} {vdd})
Rvs1 vs1_source vs1 2
Vvs2 vs2_source 0 pwl(0 0 {tramp} {vs2_final})
Rvs2 vs2_source vs2 2

.tran 0.2u {tstop} 0 {step_cap}

.control
set wr_vecnames
set wr_singlescale
save v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source) v(ical)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
run
wrdata system.txt v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source) v(ical)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
.endc
