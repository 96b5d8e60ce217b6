* originbias system bench
.include harness.inc

* device under test
Xdut vs1 vs2 vddl 0 sel clk rst_n start done code0 code1 code2 code3 code4 code5
+ iout0 iout1 iout2 iout3 iout4 iout5 ical vref originbias_cosim

.include system.inc
.end
