* trim logic around the model
* The logic bench's driver gives the models of the bias block and of the trim
* logic, the target, the stimulus times and the stop time in lines of their
* own ahead of this deck.
.param vdd=3.0
.param vs2_final=2.9
.param vddl=1.2
.param clock_delay=2.5u
.param edge=5n

* sources from 0 V
Vvs1 vs1 0 pwl(0 0 1u {vdd})
Vvs2 vs2 0 pwl(0 0 1u {vs2_final})
Vvddl vddl 0 pwl(0 0 1u {vddl})

* reset and clock
Vrst rst_n 0 pwl(0 0 1.5u 0 {1.5u + edge} {vddl})
Vclk clk 0 pulse(0 {vddl} {clock_delay} {edge} {edge} {0.5u - edge} 1u)

* start, raised again after a fall for a second search
Vstart start 0 pwl(0 0 {start_time} 0 {start_time + edge} {vddl}
+ {start_fall} {vddl} {start_fall + edge} 0 {start_again} 0 {start_again + edge} {vddl})

* sel, moved once or pulsed
Vsel sel 0 pwl(0 {sel_initial * vddl} {sel_first} {sel_initial * vddl}
+ {sel_first + edge} {(1 - sel_initial) * vddl} {sel_second} {(1 - sel_initial) * vddl}
+ {sel_second + edge} {sel_initial * vddl})

* model of the calibrated outputs
Nbias vs1 vs2 vddl cal_en code0 code1 code2 code3 code4 code5 round
+ iout0 iout1 iout2 iout3 iout4 iout5 ical 0 bias_model
Ncompare vref ical vddl comp 0 compare_model
.model compare_model originbias_comparator

* logic inputs at half of vddl
Ainputs [clk rst_n start sel comp] [clock_d rst_n_d start_d sel_d comp_d] logic_input
.model logic_input adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl} rise_delay=10p fall_delay=10p

* trim search
Alogic [clock_d rst_n_d start_d sel_d comp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d] trim_search

* logic outputs at vddl
Aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d]
+ [code5 code4 code3 code2 code1 code0 round cal_en done] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n

* radio bias inputs at 0.75 V
Vout0 iout0 0 0.75
Vout1 iout1 0 0.75
Vout2 iout2 0 0.75
Vout3 iout3 0 0.75
Vout4 iout4 0 0.75
Vout5 iout5 0 0.75

* external calibration network
Rext ical 0 60k
Cext ical 0 5p
Vvref vref_source 0 pwl(0 {vref_v} {vref_time} {vref_v} {vref_time + 1u} {vref_again})
Rvref vref_source vref 1k
Cvref vref 0 10p

.save v(vddl) v(clk) v(start) v(sel) v(vref) v(ical)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(round) v(cal_en) v(done)
.tran 0.1u {stop_time} 0 20n

.control
set wr_vecnames
set wr_singlescale
run
wrdata logic_model.txt v(vddl) v(clk) v(start) v(sel) v(vref) v(ical)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(round) v(cal_en) v(done)
.endc
.end
