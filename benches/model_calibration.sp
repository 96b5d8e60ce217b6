* originbias model calibration
* The model bench and the long sweeps give the model's parameters, the
* corner's .temp, vdd and vddl, and the path of the compiled model in
* lines of their own ahead of this deck.
.param vref_v=0.6
.param vs2_final=2.9
.param tramp=10u
.param tstart={tramp * 2.2 / max(vdd, vs2_final)}
.param tstop={tstart + 68u}
.param clock_cycles={ceil(tstop / 1u)}
.param offset_v=0

* sources from 0 V, vs1 at the corner's supply
Vvs1 vs1 0 pwl(0 0 {tramp} {vdd})
Vvs2 vs2 0 pwl(0 0 {tramp} {vs2_final})
Vvddl vddl 0 pwl(0 0 5u {vddl})

* reset, start and clock from the radio's logic
Vrst rst_n 0 pwl(0 0 6u 0 6.005u {vddl})
Vstart start 0 pwl(0 0 {tstart} 0 {tstart + 5n} {vddl})
Vsel sel 0 0
Vclk clk 0 pulse(0 {vddl} 6.5u 5n 5n 495n 1u {clock_cycles})

* model of the calibrated outputs
Nbias vs1 vs2 vddl cal_en code0 code1 code2 code3 code4 code5 round
+ iout0 iout1 iout2 iout3 iout4 iout5 ical 0 bias_model
Ncompare vref ical vddl comp 0 compare_model
.model compare_model originbias_comparator offset={offset_v}

* logic inputs at half of vddl
Ainputs [clk rst_n start sel comp] [clock_d rst_n_d start_d sel_d comp_d] logic_input
.model logic_input adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl} rise_delay=10p fall_delay=10p

* trim search
Alogic [clock_d rst_n_d start_d sel_d comp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["build/cosim/trim_sar.vvp"] delay=0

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
Vvref vref_source 0 {vref_v}
Rvref vref_source vref 1k
Cvref vref 0 10p

.tran 0.1u {tstop} 0 20n

.control
set wr_vecnames
set wr_singlescale
run
wrdata model_calibration.txt v(vddl) v(start) v(done) v(vref_source) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5)
let last = length(time) - 1
let logic_level = v(vddl)[last]
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/logic_level
let final_code = code[last]
let i0 = i(vout0)[last]
let i1 = i(vout1)[last]
let i2 = i(vout2)[last]
let i3 = i(vout3)[last]
let i4 = i(vout4)[last]
let i5 = i(vout5)[last]
echo "model_code = $&final_code"
echo "model_iout = $&i0 $&i1 $&i2 $&i3 $&i4 $&i5"
.endc
.end
