* originbias model with a held code over temperature
* The temperature sweep gives the model's parameters, the corner's vdd and
* vddl, the held code held_code and round bit held_round, and the path of the
* compiled model in lines of their own ahead of this deck.
.param vs2_final=2.9

* supplies settled
Vvs1 vs1 0 {vdd}
Vvs2 vs2 0 {vs2_final}
Vvddl vddl 0 {vddl}

* held code, calibration over
Vcode0 code0 0 {vddl * (floor(held_code / 1) - 2 * floor(held_code / 2))}
Vcode1 code1 0 {vddl * (floor(held_code / 2) - 2 * floor(held_code / 4))}
Vcode2 code2 0 {vddl * (floor(held_code / 4) - 2 * floor(held_code / 8))}
Vcode3 code3 0 {vddl * (floor(held_code / 8) - 2 * floor(held_code / 16))}
Vcode4 code4 0 {vddl * (floor(held_code / 16) - 2 * floor(held_code / 32))}
Vcode5 code5 0 {vddl * (floor(held_code / 32) - 2 * floor(held_code / 64))}
Vround round 0 {vddl * held_round}
Vcal cal_en 0 0

* model of the calibrated outputs
Nbias vs1 vs2 vddl cal_en code0 code1 code2 code3 code4 code5 round
+ iout0 iout1 iout2 iout3 iout4 iout5 ical 0 bias_model

* radio bias inputs at 0.75 V
Vout0 iout0 0 0.75
Vout1 iout1 0 0.75
Vout2 iout2 0 0.75
Vout3 iout3 0 0.75
Vout4 iout4 0 0.75
Vout5 iout5 0 0.75

* external calibration network
Rext ical 0 60k

.control
set numdgt=10

* code as the model reads it
op
let held_level = v(vddl)
let model_held_code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / held_level
let model_held_round = v(round) / held_level
print model_held_code model_held_round
destroy all

* sweep -40 to 85 C in 5 C steps
* Set the temperature and solve the operating point at each step, since the
* scale of a DC sweep over temp cannot be read back by its name temp-sweep.
let celsius = -40
while celsius < 85.5
  option temp=$&celsius
  op
  let model_temperature = celsius
  let model_iout0 = -i(vout0)
  let model_iout1 = -i(vout1)
  let model_iout2 = -i(vout2)
  let model_iout3 = -i(vout3)
  let model_iout4 = -i(vout4)
  let model_iout5 = -i(vout5)
  print model_temperature model_iout0 model_iout1 model_iout2 model_iout3 model_iout4 model_iout5
  destroy all
  let celsius = celsius + 5
end

* reference at 27 C, the calibration's temperature
option temp=27
op
let model_reference_iout0 = -i(vout0)
let model_reference_iout1 = -i(vout1)
let model_reference_iout2 = -i(vout2)
let model_reference_iout3 = -i(vout3)
let model_reference_iout4 = -i(vout4)
let model_reference_iout5 = -i(vout5)
print model_reference_iout0 model_reference_iout1 model_reference_iout2 model_reference_iout3 model_reference_iout4 model_reference_iout5
.endc
.end
