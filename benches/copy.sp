* calibration copy tracking
.options method=gear reltol=1e-4 gmin=1e-12

* Hold each corner's calibrated code, so that ical sits near vref as it does at the last decisions.
.param code={vdd > 3.3 ? 8 : (vdd < 2.5 ? 46 : 22)}

* source at 3.6 V, then down to 2.2 V at 0.1 V/us
Vsupply supply 0 pwl(0 0 10u 3.6 40u 3.6 54u 2.2)
Rsupply supply vdda 2

* reference and trim DAC, code bits from vdda through 1 kOhm as from the level shifters
.include ../circuits/reference.sp
.include ../circuits/trim_dac.sp
Xreference vdda pbias pcasc 0 reference
Xdac vdda pbias pcasc b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n round roundn itrim 0 trim_dac
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
Eb0 b0_source 0 vdda 0 {bit0}
Eb0n b0n_source 0 vdda 0 {1 - bit0}
Eb1 b1_source 0 vdda 0 {bit1}
Eb1n b1n_source 0 vdda 0 {1 - bit1}
Eb2 b2_source 0 vdda 0 {bit2}
Eb2n b2n_source 0 vdda 0 {1 - bit2}
Eb3 b3_source 0 vdda 0 {bit3}
Eb3n b3n_source 0 vdda 0 {1 - bit3}
Eb4 b4_source 0 vdda 0 {bit4}
Eb4n b4n_source 0 vdda 0 {1 - bit4}
Eb5 b5_source 0 vdda 0 {bit5}
Eb5n b5n_source 0 vdda 0 {1 - bit5}
Eround round_source 0 vdda 0 0
Eroundn roundn_source 0 vdda 0 1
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
Rround round_source round 1k
Rroundn roundn_source roundn 1k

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

* external networks
Vcopy ical external 0
Rext external 0 60k
Cext ical 0 5p
Vvref vref_source 0 0.6
Rvref vref_source vref 1k
Cvref vref 0 10p

.save i(Vpin0) i(Vpin1) i(Vpin2) i(Vpin3) i(Vpin4) i(Vpin5) i(Vcopy) v(ical) v(vdda)

.control
tran 20n 80u 0 100n

* compare the copy with every output late in each supply window
let error_high = 0
let error_low = 0
let worst = 0
let lowest = 1
let window = 0
dowhile window < 2
  if window = 0
    let held = (time ge 35u) * (time le 40u)
  else
    let held = (time ge 75u) * (time le 80u)
  end
  let copy = mean(i(Vcopy) * held) / mean(held)
  let level = mean(v(ical) * held) / mean(held)
  let supply = mean(v(vdda) * held) / mean(held)
  let k = 0
  dowhile k < 6
    if k = 0
      let output = -mean(i(Vpin0) * held) / mean(held)
    end
    if k = 1
      let output = -mean(i(Vpin1) * held) / mean(held)
    end
    if k = 2
      let output = -mean(i(Vpin2) * held) / mean(held)
    end
    if k = 3
      let output = -mean(i(Vpin3) * held) / mean(held)
    end
    if k = 4
      let output = -mean(i(Vpin4) * held) / mean(held)
    end
    if k = 5
      let output = -mean(i(Vpin5) * held) / mean(held)
    end
    let error = (copy / output - 1) * 100
    if abs(error) > worst
      let worst = abs(error)
    end
    if output < lowest
      let lowest = output
    end
    if k = 0
      if window = 0
        let error_high = error
      else
        let error_low = error
      end
    end
    let k = k + 1
  end
  echo "vdda $&supply V: copy $&copy A at ical $&level V, output 0 $&output A"
  let window = window + 1
end

* report only figures from a live copy
if lowest > 5u
  if copy > 5u
    echo "copy_high_pct = $&error_high"
    echo "copy_low_pct = $&error_low"
    echo "copy_err_pct = $&worst"
  end
end
.endc
.end
