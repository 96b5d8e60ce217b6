* originbias harness
.include ../circuits/originbias.sp
.include logic_cosim.inc

* simulator settings
* Cap the step at 10 ns. Without the cap a Newton step ran away in the
* multiplexer's weak loops during the ramp, or in a regenerating latch at a
* clock edge (design notes). reltol 1e-3 gives the same figures as 1e-4
* within 0.7% in two thirds to three quarters of the time (design notes).
.options method=gear reltol=1e-3 klu
.param step_cap=10n

* logic supply
Vvddl vddl_source 0 pwl(0 0 5u {vddl})
Rvddl vddl_source vddl 1

* reset, start and select from the radio's 1.2 V logic
Vrst rst_source 0 pwl(0 0 6u 0 6.005u {vddl})
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 {tstart} 0 {tstart + 5n} {vddl})
Rstart start_source start 1k
Vsel sel_source 0 pwl(0 {sel_first * vddl} {tsel} {sel_first * vddl} {tsel + 5n} {sel_last * vddl}
+ {tback} {sel_last * vddl} {tback + 5n} {sel_first * vddl})
Rsel sel_source sel 1k

* time step guard
* Mark with breakpoints the instants at which latches flip with no source edge near them: the
* multiplexer 30 to 110 ns after each sel edge, once sel_late crosses, and the hold's release
* 4.02 to 4.26, 5.0 to 5.24 or 6.37 to 6.61 us after it at the fast, typical and slow corners.
* ngspice restarts with a short step at each breakpoint. A 10 ns step across such a flip let a
* Newton step run away in the kit's PSP model (design notes).
Vguard_move guard_move 0 pulse(0 1m {tsel + 30n} 2.5n 2.5n 2.5n 10n 8)
Vguard_back guard_back 0 pulse(0 1m {tback + 30n} 2.5n 2.5n 2.5n 10n 8)
Vguard_fast guard_fast 0 pulse(0 1m {tsel + 4.02u} 5n 5n 5n 20n 12)
Vguard_typical guard_typical 0 pulse(0 1m {tsel + 5.0u} 5n 5n 5n 20n 12)
Vguard_slow guard_slow 0 pulse(0 1m {tsel + 6.37u} 5n 5n 5n 20n 12)
Vguard_fast_back guard_fast_back 0 pulse(0 1m {tback + 4.02u} 5n 5n 5n 20n 12)
Vguard_typical_back guard_typical_back 0 pulse(0 1m {tback + 5.0u} 5n 5n 5n 20n 12)
Vguard_slow_back guard_slow_back 0 pulse(0 1m {tback + 6.37u} 5n 5n 5n 20n 12)
Rguard_move guard_move 0 1meg
Rguard_back guard_back 0 1meg
Rguard_fast guard_fast 0 1meg
Rguard_typical guard_typical 0 1meg
Rguard_slow guard_slow 0 1meg
Rguard_fast_back guard_fast_back 0 1meg
Rguard_typical_back guard_typical_back 0 1meg
Rguard_slow_back guard_slow_back 0 1meg

* calibration clock
* Start the clock once vddl and reset are settled, as the radio's oscillator does, and stop it a few
* cycles after done to keep the run short.
* Build each 5 ns edge from ten stacked 0.5 ns segments. The edge is the same straight ramp, but
* its breakpoints keep ngspice's step near 50 ps while the clock buffer switches. A single step
* across the switching let a Newton step run away at the latch decision (design notes).
Vclk0 clock_part1 0 pulse(0 {vddl / 10} 6.5u 0.5n 0.5n 495n 1u {clock_cycles})
Vclk1 clock_part2 clock_part1 pulse(0 {vddl / 10} {6.5u + 0.5n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk2 clock_part3 clock_part2 pulse(0 {vddl / 10} {6.5u + 1n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk3 clock_part4 clock_part3 pulse(0 {vddl / 10} {6.5u + 1.5n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk4 clock_part5 clock_part4 pulse(0 {vddl / 10} {6.5u + 2n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk5 clock_part6 clock_part5 pulse(0 {vddl / 10} {6.5u + 2.5n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk6 clock_part7 clock_part6 pulse(0 {vddl / 10} {6.5u + 3n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk7 clock_part8 clock_part7 pulse(0 {vddl / 10} {6.5u + 3.5n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk8 clock_part9 clock_part8 pulse(0 {vddl / 10} {6.5u + 4n} 0.5n 0.5n 495n 1u {clock_cycles})
Vclk9 clk_source clock_part9 pulse(0 {vddl / 10} {6.5u + 4.5n} 0.5n 0.5n 495n 1u {clock_cycles})
Rclk clk_source clk 100

* logic pin loads
Cdone done 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f

* bias inputs of the radio, held at 0.75 V
Vout0 hold0 0 0.75
Rout0 hold0 iout0 100
Cout0 iout0 0 1p
Vout1 hold1 0 0.75
Rout1 hold1 iout1 100
Cout1 iout1 0 1p
Vout2 hold2 0 0.75
Rout2 hold2 iout2 100
Cout2 iout2 0 1p
Vout3 hold3 0 0.75
Rout3 hold3 iout3 100
Cout3 iout3 0 1p
Vout4 hold4 0 0.75
Rout4 hold4 iout4 100
Cout4 iout4 0 1p
Vout5 hold5 0 0.75
Rout5 hold5 iout5 100
Cout5 iout5 0 1p

* external calibration network
Rext ical 0 60k
Cext ical 0 5p
Vvref vref_source 0 {vref_v}
Rvref vref_source vref 1k
Cvref vref 0 10p
