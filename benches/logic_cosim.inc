* originbias with its trim logic co-simulated

* The kit's flip-flops stop ngspice with a NaN in the PSP model at clock edges,
* so the whole-IP benches run the trim logic as its RTL in Icarus. Kit buffers
* drive the analog blocks, so they see real edges and a real source impedance.
.subckt originbias_cosim vs1 vs2 vddl vss sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref

* analog core
Xcore vs1 vs2 vddl vss sel clock comp code0 code1 code2 code3 code4 code5 round cal_en
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_core

* clock buffer
Xclock clock clk vddl vss sg13g2_buf_4
Xwire_clock clock vss cparasitic c=20f

* logic inputs at half of vddl
Ainputs [clock rst_n start sel comp] [clock_d rst_n_d start_d sel_d comp_d] logic_input
.model logic_input adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl} rise_delay=10p fall_delay=10p

* trim search
Alogic [clock_d rst_n_d start_d sel_d comp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_sar.vvp"] delay=0

* logic outputs through kit buffers
Aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d round_d cal_en_d done_d]
+ [code5_i code4_i code3_i code2_i code1_i code0_i round_i cal_en_i done_i] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
Xdrive0 code0 code0_i vddl vss sg13g2_buf_1
Xdrive1 code1 code1_i vddl vss sg13g2_buf_1
Xdrive2 code2 code2_i vddl vss sg13g2_buf_1
Xdrive3 code3 code3_i vddl vss sg13g2_buf_1
Xdrive4 code4 code4_i vddl vss sg13g2_buf_1
Xdrive5 code5 code5_i vddl vss sg13g2_buf_1
Xdrive_round round round_i vddl vss sg13g2_buf_1
Xdrive_cal cal_en cal_en_i vddl vss sg13g2_buf_1
Xdrive_done done done_i vddl vss sg13g2_buf_1
.ends originbias_cosim
