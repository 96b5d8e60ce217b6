* originbias top level
.subckt originbias vs1 vs2 vddl vss sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref

* analog core
Xcore vs1 vs2 vddl vss sel clock comp code0 code1 code2 code3 code4 code5 round cal_en
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_core

* clock buffer
* Buffer the pin's clock, because slow edges straight into the flip-flops race their hold time.
Xclock clock clk vddl vss sg13g2_buf_4
Xwire_clock clock vss cparasitic c=20f

* trim logic
Xlogic clock rst_n start sel comp code0 code1 code2 code3 code4 code5 round cal_en done vddl vss trim_sar
.ends originbias

* Everything but the trim logic and its clock buffer
.subckt originbias_core vs1 vs2 vddl vss sel clock comp code0 code1 code2 code3 code4 code5 round cal_en
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref

* supply multiplexer
Xmux vs1 vs2 sel vddl vdda vwell vss supply_mux

* reference
Xreference vdda pbias pcasc vss reference

* code shifters
Xshift0 code0 b0 b0n vdda vddl vss level_shifter
Xshift1 code1 b1 b1n vdda vddl vss level_shifter
Xshift2 code2 b2 b2n vdda vddl vss level_shifter
Xshift3 code3 b3 b3n vdda vddl vss level_shifter
Xshift4 code4 b4 b4n vdda vddl vss level_shifter
Xshift5 code5 b5 b5n vdda vddl vss level_shifter
Xshift6 round round_high roundn_high vdda vddl vss level_shifter
Xshift7 cal_en cal_high cal_highn vdda vddl vss level_shifter

* trim DAC
Xdac vdda pbias pcasc b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n round_high roundn_high itrim vss trim_dac

* output fan-out
Xfanout vdda itrim pbias pcasc cal_high cal_highn iout0 iout1 iout2 iout3 iout4 iout5 ical vss fanout

* comparator
Xpreamp vdda vref ical preamp_p preamp_n pbias pcasc cal_high cal_highn vss preamp
Xlatch vddl clock preamp_p preamp_n comp vss strongarm

* wire loads
Xwire_vdda vdda vss cparasitic c=200f
Xwire_vwell vwell vss cparasitic c=50f
Xwire_pbias pbias vss cparasitic c=30f
Xwire_pcasc pcasc vss cparasitic c=30f
Xwire_itrim itrim vss cparasitic c=40f
Xwire_ical ical vss cparasitic c=60f
Xwire_vref vref vss cparasitic c=40f
Xwire_comp comp vss cparasitic c=10f
Xwire_cal cal_high vss cparasitic c=20f
.ends originbias_core
