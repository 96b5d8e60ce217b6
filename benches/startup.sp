* reference start-up and line sensitivity
.options method=gear reltol=1e-4 gmin=1e-12

* supply ramp, generator behind 5 Ohm, with an optional second step for the line case
.param tramp=10u vfirst={vdd} vsecond={vdd}
VGEN gen 0 PWL(0 0 {tramp} {vfirst} {tramp+50u} {vfirst} {tramp+100u} {vsecond})
RGEN gen vdda 5

* Place the timing origin 1 uV below 2.2 V, or below the final value where that is lower,
* so that a ramp ending exactly at 2.2 V still crosses it.
VORIGIN origin 0 {min(2.2, vdd) - 1u}

* reference under test
.include ../circuits/reference.sp
X1 vdda pbias pcasc 0 reference

* load of the DAC units, cascodes and a few more gates
XLOAD load_top pbias vdda vdda sg13_hv_pmos w=1u l=10u m=120
XLOADC load_out pcasc load_top vdda sg13_hv_pmos w=2u l=2u m=120
XLOADD load_out load_out 0 0 sg13_hv_nmos w=20u l=2u ng=4

* eight-unit copy of the branch, read as the branch current
XCOPY copy_top pbias vdda vdda sg13_hv_pmos w=1u l=10u m=8
XCOPYC copy_out pcasc copy_top vdda sg13_hv_pmos w=2u l=2u m=8
VCOPY copy_out copy_diode 0
XCOPYD copy_diode copy_diode 0 0 sg13_hv_nmos w=2u l=2u

* hold switch for the zero-current case, its gate referred to vdda so that it stays off at any supply
.param hold_on=0 trelease=15u
VHOLD hold_drive vdda PWL(0 {-vdd*hold_on} {trelease} {-vdd*hold_on} {trelease+2n} 0)
RHOLD hold_drive hold 1k
XHOLD pbias hold vdda vdda sg13_hv_pmos w=10u l=0.5u

.save v(gen) v(origin) i(vcopy)

.control
set wr_singlescale

* fast ramp
echo "startup: fast ramp"
alterparam tramp = 10u
reset
tran 20n 60u
let ibranch = i(vcopy)
let ifinal = ibranch[length(ibranch)-1]
let error = abs(ibranch/ifinal - 1)
wrdata startup_fast.txt v(gen) ibranch
let tgen_fast = -1
let tsettle_fast = -1
meas tran tgen_fast when v(gen)=v(origin) rise=1
meas tran tsettle_fast when error=0.01 cross=last
if tgen_fast > 0 and tsettle_fast > 0
  let time_fast = (tsettle_fast - tgen_fast)*1e6
  if time_fast < 0
    let time_fast = 0
  end
  echo "time_fast_us = $&time_fast"
end
let iref = ifinal*1e6
echo "iref_ua = $&iref"

* slow ramp
echo "startup: slow ramp"
alterparam tramp = 100u
reset
tran 50n 150u
let ibranch = i(vcopy)
let ifinal = ibranch[length(ibranch)-1]
let error = abs(ibranch/ifinal - 1)
wrdata startup_slow.txt v(gen) ibranch
let tgen_slow = -1
let tsettle_slow = -1
meas tran tgen_slow when v(gen)=v(origin) rise=1
meas tran tsettle_slow when error=0.01 cross=last
if tgen_slow > 0 and tsettle_slow > 0
  let time_slow = (tsettle_slow - tgen_slow)*1e6
  if time_slow < 0
    let time_slow = 0
  end
  echo "time_slow_us = $&time_slow"
end

* Hold pbias at vdda until 15 us, so that the release also falls within 20 us of the
* generator reaching 2.2 V, as for the ramps.
echo "startup: held off, then released"
alterparam tramp = 10u
alterparam hold_on = 1
reset
tran 20n 50u
let ibranch = i(vcopy)
let ifinal = ibranch[length(ibranch)-1]
let error = abs(ibranch/ifinal - 1)
wrdata startup_zero.txt v(gen) ibranch
let iheld = -1
let tsettle_zero = -1
meas tran iheld find ibranch at=14u
meas tran tsettle_zero when error=0.01 cross=last
if tsettle_zero > 15u and iheld > -1
  let zero_start = (tsettle_zero - 15u)*1e6
  let held = iheld*1e9
  echo "held_na = $&held"
  echo "zero_start_us = $&zero_start"
end

* line sensitivity, 2.2 V then 3.6 V
echo "startup: line step"
alterparam hold_on = 0
alterparam vfirst = 2.2
alterparam vsecond = 3.6
reset
tran 50n 160u
let ibranch = i(vcopy)
let ilow = -1
let ihigh = -1
meas tran ilow find ibranch at=59u
meas tran ihigh find ibranch at=159u
if ilow > 0 and ihigh > 0
  let line = abs(ihigh/ilow - 1)*100/1.4
  echo "line_pct_per_v = $&line"
end
.endc
.end
