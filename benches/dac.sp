* trim DAC code sweep
.options method=gear reltol=1e-4 gmin=1e-12

* vdda one multiplexer drop below the source, behind 10 Ohm
VSUP supply 0 PWL(0 0 10u {vdd-0.05})
RSUP supply vdda 10

* Give vdda the multiplexer's 2.7 pF of decoupling. Without it the sweep
* stopped at ss, -40 C and 3.6 V with a time step too small at vdda.
CSUP vdda 0 2.7p

* reference and DAC
.include ../circuits/reference.sp
.include ../circuits/trim_dac.sp
X1 vdda pbias pcasc 0 reference
X2 vdda pbias pcasc b0d b0nd b1d b1nd b2d b2nd b3d b3nd b4d b4nd b5d b5nd roundd roundnd itrim 0 trim_dac

* Step the code every tstep from tstart, codes 0 to 63 with round off, then round on
* from code 64 onwards, so that codes 31 and 32 come again with round on.
.param tstart=30u tstep=4u vhigh={vdd-0.05}
VB0 b0 0 PULSE(0 {vhigh} {tstart+tstep} 2n 2n {tstep-2n} {2*tstep})
VB0N b0n 0 PULSE({vhigh} 0 {tstart+tstep} 2n 2n {tstep-2n} {2*tstep})
VB1 b1 0 PULSE(0 {vhigh} {tstart+2*tstep} 2n 2n {2*tstep-2n} {4*tstep})
VB1N b1n 0 PULSE({vhigh} 0 {tstart+2*tstep} 2n 2n {2*tstep-2n} {4*tstep})
VB2 b2 0 PULSE(0 {vhigh} {tstart+4*tstep} 2n 2n {4*tstep-2n} {8*tstep})
VB2N b2n 0 PULSE({vhigh} 0 {tstart+4*tstep} 2n 2n {4*tstep-2n} {8*tstep})
VB3 b3 0 PULSE(0 {vhigh} {tstart+8*tstep} 2n 2n {8*tstep-2n} {16*tstep})
VB3N b3n 0 PULSE({vhigh} 0 {tstart+8*tstep} 2n 2n {8*tstep-2n} {16*tstep})
VB4 b4 0 PULSE(0 {vhigh} {tstart+16*tstep} 2n 2n {16*tstep-2n} {32*tstep})
VB4N b4n 0 PULSE({vhigh} 0 {tstart+16*tstep} 2n 2n {16*tstep-2n} {32*tstep})
VB5 b5 0 PULSE(0 {vhigh} {tstart+32*tstep} 2n 2n {32*tstep-2n} {64*tstep})
VB5N b5n 0 PULSE({vhigh} 0 {tstart+32*tstep} 2n 2n {32*tstep-2n} {64*tstep})
VROUND round 0 PWL(0 0 {tstart+64*tstep} 0 {tstart+64*tstep+2n} {vhigh})
VROUNDN roundn 0 PWL(0 {vhigh} {tstart+64*tstep} {vhigh} {tstart+64*tstep+2n} 0)

* 1 kOhm source impedance of the level shifters
RB0 b0 b0d 1k
RB0N b0n b0nd 1k
RB1 b1 b1d 1k
RB1N b1n b1nd 1k
RB2 b2 b2d 1k
RB2N b2n b2nd 1k
RB3 b3 b3d 1k
RB3N b3n b3nd 1k
RB4 b4 b4d 1k
RB4N b4n b4nd 1k
RB5 b5 b5d 1k
RB5N b5n b5nd 1k
RROUND round roundd 1k
RROUNDN roundn roundnd 1k

* fan-out, or a 1.05 V source for the headroom case
* Load the DAC with the fan-out itself, so that its master's level follows
* the current and the corner as in the product. A stand-in with its cascode
* gate held at 1.0 V starved the master at ss, -40 C and 20 uA, and lifted
* itrim to 1.9 V.
.param rmaster=1 rforce=1e12
VMEAS itrim sense 0
RMASTER sense master {rmaster}
RFORCE sense forced {rforce}
VFORCE forced 0 1.05
Rtrack track vdda 1k
Xfanout vdda master pbias pcasc cal_en cal_enn track iout0 iout1 iout2 iout3 iout4 iout5 ical 0 fanout

* not calibrating, cal_en at 0 V and cal_enn at vdda
Rcal_en cal_en 0 1k
Rcal_enn cal_enn vdda 1k

* outputs held at 0.75 V, ical into the external 60 kOhm
Vpin pin 0 0.75
Rpin0 pin iout0 100
Rpin1 pin iout1 100
Rpin2 pin iout2 100
Rpin3 pin iout3 100
Rpin4 pin iout4 100
Rpin5 pin iout5 100
Rical ical 0 60k

.save i(vmeas)

.control
* Cap the step at 50 ns. Without the blocks' wire loads the sweep stops at
* tt and fast with a time step too small at vdda.
echo "dac: code sweep"
tran 100n 418u 0 50n
linearize i(vmeas)
let current = i(vmeas)

* Sample each code 200 ns before the next step and 1.5 us after its own, on the 100 ns
* grid of linearize, with the times of tstart and tstep typed in.
let icode = vector(64)
let iearly = vector(64)
let index = 0
while index < 64
  let icode[index] = current[floor((30u + (index + 1)*4u - 200n)/100n + 0.5)]
  let iearly[index] = current[floor((30u + index*4u + 1.5u)/100n + 0.5)]
  let index = index + 1
end
let round31 = current[floor((30u + 96*4u - 200n)/100n + 0.5)]
let round32 = current[floor((30u + 97*4u - 200n)/100n + 0.5)]

* mid-scale, steps and range
let mid = (icode[31] + icode[32])/2
let lsb = (icode[63] - icode[0])/63
let steps = icode[1,63] - icode[0,62]
let step_error = vecmax(abs(steps/lsb - 1))
let unit_na = lsb*1e9
let settle_lsb = vecmax(abs(iearly[1,63] - icode[1,63]))/lsb
let round_lsb = ((round31 - icode[31]) + (round32 - icode[32]))/2/lsb
set sweep_plot = $curplot

* Write the sweep for measure.dac, which prints the step, range and mid-scale
echo "# code current" > dac_codes.txt
let index = 0
while index < 64
  let sample = icode[index]
  echo "$&index $&sample" >> dac_codes.txt
  let index = index + 1
end

* figures, printed only when every code was sampled
if length(icode) eq 64 and icode[0] > 0 and mid > 0
  echo "step_error_lsb = $&step_error"
  echo "unit_na = $&unit_na"
  echo "round_lsb = $&round_lsb"
  echo "settle_lsb = $&settle_lsb"
end

* headroom case, codes 0 to 63 into 1.05 V in place of the master
echo "dac: code sweep into 1.05 V"
alterparam rmaster = 1e12
alterparam rforce = 1
reset
tran 100n 288u 0 50n
linearize i(vmeas)
let current = i(vmeas)
let iforced = vector(64)
let index = 0
while index < 64
  let iforced[index] = current[floor((30u + (index + 1)*4u - 200n)/100n + 0.5)]
  let index = index + 1
end
let headroom_pct = vecmax(abs(iforced/{$sweep_plot}.icode - 1))*100
if iforced[0] > 0
  echo "headroom_pct = $&headroom_pct"
end

* code table
set wr_singlescale
setplot new
let code = vector(64)
let itrim = {$sweep_plot}.icode
setscale code
wrdata dac_codes.txt itrim
.endc
.end
