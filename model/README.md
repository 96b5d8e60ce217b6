# originbias model

`originbias.va` is a continuous-time Verilog-A model of the calibrated
outputs, compiled with OpenVAF (`make model` writes
build/model/originbias.osdi). It holds two modules. `originbias_model` takes
the six code bits, round, cal_en and both sources, sinks the six outputs and
sources the copy into ical. `originbias_comparator` is the calibration
comparator as a smooth decision, which the trim logic samples on its clock.

## Equations

The code that the pins carry is

    n = code + 0.5 * round

with each bit read through a tanh step of 20 mV about vddl / 2, so the model
stays continuous. The trimmed current is

    I(n, T) = on(Vsupply) * Imid * (1 + s * (n - 31.5)) * (1 + a * (T - Tfit))

where Vsupply is the higher of vs1 and vs2 and on() is a tanh step of 30 mV
about 1.9 V. Output k and the copy carry

    Iout_k = I(n, T) * (1 + sigma_out * d_k) * tanh(Vout_k / 0.1 V)
    Icopy  = I(n, T) * (1 + g + sigma_copy * d_copy) * [cal_en]

where d_k and d_copy are standard-normal draws that a sweep sets for each
calibration. The copy's factor tanh((Vsupply - Vical) / 0.1 V) gives it a
compliance limit at the supply.

## Parameters

| Parameter | Symbol | Unit | Block run that sets it |
|---|---|---|---|
| `mid_current` | Imid | A | code sweep of core and fan-out at the corner, the straight line through the mean output of codes 0 to 63, at code 31.5 |
| `trim_step` | s | 1 | the same line's slope divided by Imid |
| `temperature_slope` | a | 1/K | mid-scale (code 31 with round) at -40 and 85 C, the difference over 125 K divided by Imid |
| `fit_temperature` | Tfit | C | the corner's temperature |
| `copy_gain` | g | 1 | the ratio of copy to mean output in the code sweep, read where the copy crosses 10 uA |
| `output_sigma` | sigma_out | 1 | six mismatch samples at mid-scale, each output against the mean of the six |
| `copy_sigma` | sigma_copy | 1 | the same samples, the copy against the mean of the six |
| `draw0` to `draw5`, `copy_draw` | d_k, d_copy | 1 | set by the mismatch sweep, zero elsewhere |
| `offset` (comparator) | | V | set by the mismatch sweep, zero elsewhere |

The model bench (`python3 -m measure.model`, bench model of
signoff/originbias.toml) runs these block simulations through signoff's
header and netlist at each corner, fits the parameters and writes them to
model_parameters.json in its run folder. It then calibrates the model with the
trim logic co-simulated, calibrates the whole IP on transistors, and prints
model.error_pct (the worst output of the model against the transistors) and
model.drift_ppm_per_c (after calibration at 27 C, over -40 to 85 C, from the
model). Every figure it prints starts with `transistor_` or `model_` to say
where it comes from.

## What the model leaves out

The model has no settling, no comparator kickback, no supply changeover and no
output resistance. It stands for the calibrated current only, and the
transistor benches judge everything else.
