* originbias system stimulus
.param vref_v=0.6
.param vs2_final=2.9
.param tramp=10u
.param tstart={tramp * 2.2 / max(vdd, vs2_final)}

* done rises 53 us after the first clock edge that sees start
.param tdone_clock={6.5u + ceil((tstart - 6.5u) / 1u) * 1u + 53u}

* sel changeover
* Calibrate on the higher source, as the port rule asks, then move sel to the
* other source 1 us after done and back return_delay later. A positive
* sel_delay instead moves sel once, that long after start, which restarts a
* search that it interrupts.
.param sel_delay=0
.param sel_return=1
.param return_delay=10u
.param sel_first={vs2_final > vdd ? 1 : 0}
.param sel_last={1 - sel_first}
.param tsel={sel_delay > 0 ? tstart + sel_delay : tdone_clock + 1u}
.param tback={sel_return == 0 || sel_delay > 0 ? tsel + 1 : tsel + return_delay}

* Read the calibrated outputs in the run's last 2 us, once the fan-out's
* bypass has opened and its hold has released and settled.
.param settle_time=14u
.param tdone={sel_delay > 0 ? tsel + 55u : tdone_clock}
.param tlast={sel_return == 0 || sel_delay > 0 ? max(tdone, tsel) : tback}
.param tstop={tlast + settle_time}
.param clock_cycles={ceil((tdone + 4u) / 1u)}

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
