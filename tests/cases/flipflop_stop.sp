* kit flip-flop stop, 20-stage shift register

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

* supply and reset
Vvdd vdd 0 1.2
Vrst rst_source 0 pwl(0 0 2u 0 2.005u 1.2)
Rrst rst_source rst_n 1k

* 1 MHz clock through a kit buffer, as in the top level
Vclk clk_source 0 pulse(0 1.2 3u 2n 2n 498n 1u)
Rclk clk_source clk 100
Xclock clock clk vdd 0 sg13g2_buf_4

* data, a pattern that toggles every stage
Vdata data_source 0 pulse(0 1.2 3.2u 2n 2n 1.998u 4u)
Rdata data_source d0 1k

* shift register
Xff1 q1 clock d0 rst_n vdd 0 sg13g2_dfrbpq_1
Xff2 q2 clock q1 rst_n vdd 0 sg13g2_dfrbpq_1
Xff3 q3 clock q2 rst_n vdd 0 sg13g2_dfrbpq_1
Xff4 q4 clock q3 rst_n vdd 0 sg13g2_dfrbpq_1
Xff5 q5 clock q4 rst_n vdd 0 sg13g2_dfrbpq_1
Xff6 q6 clock q5 rst_n vdd 0 sg13g2_dfrbpq_1
Xff7 q7 clock q6 rst_n vdd 0 sg13g2_dfrbpq_1
Xff8 q8 clock q7 rst_n vdd 0 sg13g2_dfrbpq_1
Xff9 q9 clock q8 rst_n vdd 0 sg13g2_dfrbpq_1
Xff10 q10 clock q9 rst_n vdd 0 sg13g2_dfrbpq_1
Xff11 q11 clock q10 rst_n vdd 0 sg13g2_dfrbpq_1
Xff12 q12 clock q11 rst_n vdd 0 sg13g2_dfrbpq_1
Xff13 q13 clock q12 rst_n vdd 0 sg13g2_dfrbpq_1
Xff14 q14 clock q13 rst_n vdd 0 sg13g2_dfrbpq_1
Xff15 q15 clock q14 rst_n vdd 0 sg13g2_dfrbpq_1
Xff16 q16 clock q15 rst_n vdd 0 sg13g2_dfrbpq_1
Xff17 q17 clock q16 rst_n vdd 0 sg13g2_dfrbpq_1
Xff18 q18 clock q17 rst_n vdd 0 sg13g2_dfrbpq_1
Xff19 q19 clock q18 rst_n vdd 0 sg13g2_dfrbpq_1
Xff20 q20 clock q19 rst_n vdd 0 sg13g2_dfrbpq_1

* option set and step cap, written in by the make target
.include options.inc
.tran 20n 60u 0 {step_cap}

.control
save v(clock) v(q1) v(q20)
run
let reached = time[length(time) - 1] * 1e6
echo reached_us = $&reached
.endc
.end
