* calibration search settling

.options method=gear reltol=1e-4 gmin=1e-12

* The code walks two searches with the trial slots of the trim logic, bits 4 to 0 in
* 3, 3, 3, 3 and 2 cycles, all bits dropped and then all kept, so that the settling
* left by each step adds to the next. The codes are then held 12 us each for their
* settled levels. A code moves 50 ns after its slot starts, as the level shifters do,
* and is judged 0.5 us before the slot ends, where the latch decides.

* source at the corner's supply
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdda 2

* reference and trim DAC
.include ../circuits/reference.sp
.include ../circuits/trim_dac.sp
Xreference vdda pbias pcasc 0 reference
Xdac vdda pbias pcasc b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n round roundn itrim 0 trim_dac

* code sequence, 1 for a set bit
Vbit0 bit0 0 pwl(0 0 52.05u 0 52.07u 1 54.05u 1 54.07u 0 81.05u 0 81.07u 1 83.05u 1 83.07u 0 146.05u 0 146.07u 1 158.05u 1 158.07u 0 206.05u 0 206.07u 1)
Vbit1 bit1 0 pwl(0 0 49.05u 0 49.07u 1 52.05u 1 52.07u 0 78.05u 0 78.07u 1 83.05u 1 83.07u 0 134.05u 0 134.07u 1 146.05u 1 146.07u 0 194.05u 0 194.07u 1)
Vbit2 bit2 0 pwl(0 0 46.05u 0 46.07u 1 49.05u 1 49.07u 0 75.05u 0 75.07u 1 83.05u 1 83.07u 0 122.05u 0 122.07u 1 134.05u 1 134.07u 0 182.05u 0 182.07u 1)
Vbit3 bit3 0 pwl(0 0 43.05u 0 43.07u 1 46.05u 1 46.07u 0 72.05u 0 72.07u 1 83.05u 1 83.07u 0 110.05u 0 110.07u 1 122.05u 1 122.07u 0 170.05u 0 170.07u 1)
Vbit4 bit4 0 pwl(0 0 40.05u 0 40.07u 1 43.05u 1 43.07u 0 69.05u 0 69.07u 1 83.05u 1 83.07u 0 98.05u 0 98.07u 1 110.05u 1 110.07u 0 158.05u 0 158.07u 1)
Vbit5 bit5 0 pwl(0 1 40.05u 1 40.07u 0 54.05u 0 54.07u 1 98.05u 1 98.07u 0 158.05u 0 158.07u 1)

* code bits at vdda through 1 kOhm, as from the level shifters
Bb0 b0_source 0 v={v(bit0) * v(vdda)}
Bb0n b0n_source 0 v={(1 - v(bit0)) * v(vdda)}
Bb1 b1_source 0 v={v(bit1) * v(vdda)}
Bb1n b1n_source 0 v={(1 - v(bit1)) * v(vdda)}
Bb2 b2_source 0 v={v(bit2) * v(vdda)}
Bb2n b2n_source 0 v={(1 - v(bit2)) * v(vdda)}
Bb3 b3_source 0 v={v(bit3) * v(vdda)}
Bb3n b3n_source 0 v={(1 - v(bit3)) * v(vdda)}
Bb4 b4_source 0 v={v(bit4) * v(vdda)}
Bb4n b4n_source 0 v={(1 - v(bit4)) * v(vdda)}
Bb5 b5_source 0 v={v(bit5) * v(vdda)}
Bb5n b5n_source 0 v={(1 - v(bit5)) * v(vdda)}
Rb0 b0_source b0 1k
Rb0n b0n_source b0n 1k
Rb1 b1_source b1 1k
Rb1n b1n_source b1n 1k
Rb2 b2_source b2 1k
Rb2n b2n_source b2n 1k
Rb3 b3_source b3 1k
Rb3n b3n_source b3n 1k
Rb4 b4_source b4 1k
Rb4n b4n_source b4n 1k
Rb5 b5_source b5 1k
Rb5n b5n_source b5n 1k
Cb0 b0 0 10f
Cb0n b0n 0 10f
Cb1 b1 0 10f
Cb1n b1n 0 10f
Cb2 b2 0 10f
Cb2n b2n 0 10f
Cb3 b3 0 10f
Cb3n b3n 0 10f
Cb4 b4 0 10f
Cb4n b4n 0 10f
Cb5 b5 0 10f
Cb5n b5n 0 10f
Rround round 0 1k
Rroundn roundn vdda 1k

* calibrating, cal_en at vdda and cal_enn at 0 V
Rcal_en cal_en vdda 1k
Rcal_enn cal_enn 0 1k
Ccal_en cal_en 0 20f
Ccal_enn cal_enn 0 5f

* fan-out tracking, and the preamp on ical
Rtrack track vdda 1k
Xfanout vdda itrim pbias pcasc cal_en cal_enn track iout0 iout1 iout2 iout3 iout4 iout5 ical 0 fanout
Xpreamp vdda vref ical outp outn pbias pcasc cal_en cal_enn 0 preamp
Coutp outp 0 20f
Coutn outn 0 20f

* outputs held at 0.75 V
Vpin0 pin0 0 0.75
Vpin1 pin1 0 0.75
Vpin2 pin2 0 0.75
Vpin3 pin3 0 0.75
Vpin4 pin4 0 0.75
Vpin5 pin5 0 0.75
Rpin0 pin0 iout0 100
Rpin1 pin1 iout1 100
Rpin2 pin2 iout2 100
Rpin3 pin3 iout3 100
Rpin4 pin4 iout4 100
Rpin5 pin5 iout5 100

* external networks and the ical wire
Rext ical 0 60k
Cext ical 0 5p
Cwire ical 0 60f
Vvref vref_source 0 0.6
Rvref vref_source vref 1k
Cvref vref 0 10p

.save v(ical) v(outp) v(outn)

.control
tran 10n 218u 0 20n

* settled level of each code
meas tran final16 avg v(ical) from=109.0u to=110.0u
meas tran final8 avg v(ical) from=121.0u to=122.0u
meas tran final4 avg v(ical) from=133.0u to=134.0u
meas tran final2 avg v(ical) from=145.0u to=146.0u
meas tran final1 avg v(ical) from=157.0u to=158.0u
meas tran final48 avg v(ical) from=169.0u to=170.0u
meas tran final56 avg v(ical) from=181.0u to=182.0u
meas tran final60 avg v(ical) from=193.0u to=194.0u
meas tran final62 avg v(ical) from=205.0u to=206.0u
meas tran final63 avg v(ical) from=217.0u to=218.0u
let lsb = (final63 - final1) / 62
echo "one code step moves ical by $&lsb V"

* settling left at each decision, in code steps
let worst = 0
meas tran level16 find v(ical) at=42.5u
let left = abs(level16 - final16) / lsb
echo "code 16 at 42.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level8 find v(ical) at=45.5u
let left = abs(level8 - final8) / lsb
echo "code 8 at 45.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level4 find v(ical) at=48.5u
let left = abs(level4 - final4) / lsb
echo "code 4 at 48.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level2 find v(ical) at=51.5u
let left = abs(level2 - final2) / lsb
echo "code 2 at 51.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level1 find v(ical) at=53.5u
let left = abs(level1 - final1) / lsb
echo "code 1 at 53.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level48 find v(ical) at=71.5u
let left = abs(level48 - final48) / lsb
echo "code 48 at 71.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level56 find v(ical) at=74.5u
let left = abs(level56 - final56) / lsb
echo "code 56 at 74.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level60 find v(ical) at=77.5u
let left = abs(level60 - final60) / lsb
echo "code 60 at 77.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level62 find v(ical) at=80.5u
let left = abs(level62 - final62) / lsb
echo "code 62 at 80.5 us: $&left LSB left"
if left > worst
  let worst = left
end
meas tran level63 find v(ical) at=82.5u
let left = abs(level63 - final63) / lsb
echo "code 63 at 82.5 us: $&left LSB left"
if left > worst
  let worst = left
end

* report only from a live copy
if lsb > 0.5m
  echo "settle_left_lsb = $&worst"
end
.endc
.end
