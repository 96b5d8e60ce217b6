* originbias system stimulus
.param vref_v=0.6
.param vs2_final=2.9
.param tramp=10u
.param tstart={tramp * 2.2 / max(vdd, vs2_final)}
.param sel_delay=55u
.param sel_return=0
.param tsel={tstart + sel_delay}
.param tback={sel_return ? tsel + 8u : tsel + 1}
.param tdone={sel_delay < 52u ? tsel + 52u : tstart + 52u}
.param tstop={max(tdone + 8u, tsel + 10u + 8u * sel_return)}
.param clock_cycles={ceil(tdone / 1u)}
.param sel_first=0
.param sel_last=1

* sources from 0 V, vs1 at the corner's supply
Vvs1 vs1_source 0 pwl(0 0 {tramp} {vdd})
Rvs1 vs1_source vs1 2
Vvs2 vs2_source 0 pwl(0 0 {tramp} {vs2_final})
Rvs2 vs2_source vs2 2

* Hold reltol at 1e-4 and cap the step at 20 ns. Looser settings let a
* Newton step run away in the multiplexer's weak loops during the ramp,
* or in a regenerating latch at a clock edge (design notes).
.options method=gear reltol=1e-4 klu
.tran 0.2u {tstop} 0 20n

.control
set wr_vecnames
set wr_singlescale
save v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
run
wrdata system.txt v(vs1_source) v(vs2_source) v(vddl) v(start) v(done) v(sel) v(vref_source)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vvs1) i(vvs2) i(vvddl)
.endc
