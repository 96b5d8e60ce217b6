* drawn analog core
* The supply multiplexer, the reference and the trim DAC with its eight level
* shifters, drawn as one cell by layout/core.tcl.
.include supply_mux.sp
.include reference.sp
.include trim_dac.sp
.include level_shifter.sp

.subckt core vs1 vs2 vddl vss sel code0 code1 code2 code3 code4 code5 round cal_en
+ vdda vwell pbias pcasc itrim cal_high cal_highn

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
.ends core
