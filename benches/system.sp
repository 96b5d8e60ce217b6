* originbias system bench
.include harness.inc

* simulator settings
* Run gear with KLU at reltol 1e-3, which gives the same figures as 1e-4
* within 0.7% in about three quarters of the time (design notes).
.options method=gear reltol=1e-3 klu

* device under test
Xdut vs1 vs2 vddl 0 sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_cosim

.include system.inc
.end
