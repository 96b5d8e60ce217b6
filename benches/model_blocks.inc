* originbias blocks for the model fit
* The model bench puts the corner, the code's stimulus and the analysis
* around these lines. The drawn core and the fan-out run as in the whole
* IP, with the copy leg on and ical held at vref.
.include ../circuits/mux_well.sp

* sources from 0 V, vs1 selected as in the system bench
Vvs1 vs1 0 pwl(0 0 10u {vdd})
Vvs2 vs2 0 pwl(0 0 10u 2.9)
Vvddl vddl 0 pwl(0 0 5u {vddl})

* time step guard
* Mark with breakpoints every 5 ns the power-up, in which the vddl detector, the code shifters
* and the well assist flip with no source edge near them. A 50 ns step across such a flip let a
* Newton step run away in the kit's PSP model (design notes).
Vguard guard 0 pulse(0 1m 0 5n 5n 5n 20n 600)
Rguard guard 0 1meg
Vsel sel 0 0
Vcal_en cal_en_source 0 pwl(0 0 5u {vddl})
Rcal_en cal_en_source cal_en 1k

* drawn core and fan-out
Xdrawn vs1 vs2 vddl 0 sel code0 code1 code2 code3 code4 code5 round cal_en
+ vdda vwell pbias pcasc itrim cal_high cal_highn core
Xdrawn_well vs1 vs2 vdda vwell 0 supply_mux_well
Rtrack track vdda 1k
Xfanout vdda itrim pbias pcasc cal_high cal_highn track iout0 iout1 iout2 iout3 iout4 iout5 ical 0 fanout

* code pins through 1 kOhm as from the trim logic's buffers
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rcode5 code5_source code5 1k
Rround round_source round 1k

* radio bias inputs at 0.75 V, ical held at vref
* Ramp them with the sources, because held pins forward-bias the copy's
* drain junction into an unpowered vdda and the operating point fails under mismatch.
Vout0 iout0 0 pwl(0 0 10u 0.75)
Vout1 iout1 0 pwl(0 0 10u 0.75)
Vout2 iout2 0 pwl(0 0 10u 0.75)
Vout3 iout3 0 pwl(0 0 10u 0.75)
Vout4 iout4 0 pwl(0 0 10u 0.75)
Vout5 iout5 0 pwl(0 0 10u 0.75)
Vical ical 0 pwl(0 0 10u 0.6)

* wire loads of the whole IP
Xwire_vdda vdda 0 cparasitic c=200f
Xwire_pbias pbias 0 cparasitic c=30f
Xwire_pcasc pcasc 0 cparasitic c=30f
Xwire_itrim itrim 0 cparasitic c=40f
