* originbias top level
.include mux_well.sp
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

* changeover hold
* The multiplexer takes sel_late, so that the fan-out's hold is engaged before vdda moves.
Xhold sel vddl vdda vss sel_late track hold_timer

* drawn core, multiplexer, reference, trim DAC and code shifters
Xdrawn vs1 vs2 vddl vss sel_late code0 code1 code2 code3 code4 code5 round cal_en
+ vdda vwell pbias pcasc itrim cal_high cal_highn core
Xdrawn_well vs1 vs2 vdda vwell vss supply_mux_well

* output fan-out
Xfanout vdda itrim pbias pcasc cal_high cal_highn track iout0 iout1 iout2 iout3 iout4 iout5 ical vss fanout

* comparator
Xpreamp vdda vref ical preamp_p preamp_n pbias pcasc cal_high cal_highn vss preamp
Xlatch vddl clock preamp_p preamp_n comp vss strongarm

* wire loads
* The drawn core brings its own wiring, so vwell, which stays inside it, has
* no estimate. The others model the wiring between the core and the blocks
* that are not drawn yet.
Xwire_vdda vdda vss cparasitic c=200f
Xwire_pbias pbias vss cparasitic c=30f
Xwire_pcasc pcasc vss cparasitic c=30f
Xwire_itrim itrim vss cparasitic c=40f
Xwire_ical ical vss cparasitic c=60f
Xwire_vref vref vss cparasitic c=40f
Xwire_comp comp vss cparasitic c=10f
Xwire_cal cal_high vss cparasitic c=20f
Xwire_track track vss cparasitic c=20f
Xwire_sel sel_late vss cparasitic c=20f
.ends originbias_core
