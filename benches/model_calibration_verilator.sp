* originbias model calibration in Verilator
* The long sweeps give the model's parameters, the corner's .temp, vdd and
* vddl, the comparator offset offset_v and the path of the compiled model in
* lines of their own ahead of this deck. Run it from the project's root, where
* build/verilator/trim_sar_vectors.so is found.
.param vref_v=0.6
.param vs2_final=2.9
.param tramp=10u
.param tstart={tramp * 2.2 / max(vdd, vs2_final)}
.param tstop={tstart + 62u}
.param clock_cycles={ceil(tstop / 1u)}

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
* Verilator orders a module's ports by its own rules, so trim_sar_vectors packs them into
* one input and one output vector, most significant bit first in these lists.
Alogic [clock_d rst_n_d start_d sel_d comp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d] trim_search
.model trim_search d_cosim simulation="build/verilator/trim_sar_vectors.so" delay=0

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
set numdgt=10
run

* logic levels at the end
let last = length(time) - 1
let logic_level = v(vddl)[last]
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/logic_level
let model_code = code[last]
let model_round = v(round)[last] / logic_level
let model_cal_en = v(cal_en)[last] / logic_level
let model_done = v(done)[last] / logic_level

* output currents at the end
let model_iout0 = -i(vout0)[last]
let model_iout1 = -i(vout1)[last]
let model_iout2 = -i(vout2)[last]
let model_iout3 = -i(vout3)[last]
let model_iout4 = -i(vout4)[last]
let model_iout5 = -i(vout5)[last]
print model_code model_round model_cal_en model_done
print model_iout0 model_iout1 model_iout2 model_iout3 model_iout4 model_iout5
.endc
.end
