// originbias behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Calibrated outputs and the copy into ical
module originbias_model(vs1, vs2, vddl, cal_en, code0, code1, code2, code3, code4, code5, round,
                        iout0, iout1, iout2, iout3, iout4, iout5, ical, vss);
    inout vs1, vs2, vddl, cal_en, code0, code1, code2, code3, code4, code5, round;
    inout iout0, iout1, iout2, iout3, iout4, iout5, ical, vss;
    electrical vs1, vs2, vddl, cal_en, code0, code1, code2, code3, code4, code5, round;
    electrical iout0, iout1, iout2, iout3, iout4, iout5, ical, vss;

    // fitted from block runs
    parameter real mid_current = 11.5e-6 from (0:inf);
    parameter real trim_step = 0.0146 from (0:0.1);
    parameter real temperature_slope = 0 from (-0.01:0.01);
    parameter real fit_temperature = 27;
    parameter real copy_gain = 0 from (-0.1:0.1);
    parameter real output_sigma = 0 from [0:0.1);
    parameter real copy_sigma = 0 from [0:0.1);

    // mismatch draws, standard normal
    parameter real draw0 = 0;
    parameter real draw1 = 0;
    parameter real draw2 = 0;
    parameter real draw3 = 0;
    parameter real draw4 = 0;
    parameter real draw5 = 0;
    parameter real copy_draw = 0;

    // fixed shape
    parameter real round_weight = 0.5;
    parameter real supply_minimum = 1.9;
    parameter real supply_edge = 0.03 from (0:inf);
    parameter real logic_edge = 0.02 from (0:inf);
    parameter real output_knee = 0.1 from (0:inf);

    real supply, logic_half, code, trimmed, scale, on, copy_on;

    analog function real level;
        input value, threshold, width;
        real value, threshold, width;
        begin
            level = 0.5 * (1 + tanh((value - threshold) / width));
        end
    endfunction

    analog begin
        // Take the higher source as the supply
        supply = max(V(vs1, vss), V(vs2, vss));
        logic_half = 0.5 * V(vddl, vss);

        // Read the code as a number
        code = level(V(code0, vss), logic_half, logic_edge)
             + 2 * level(V(code1, vss), logic_half, logic_edge)
             + 4 * level(V(code2, vss), logic_half, logic_edge)
             + 8 * level(V(code3, vss), logic_half, logic_edge)
             + 16 * level(V(code4, vss), logic_half, logic_edge)
             + 32 * level(V(code5, vss), logic_half, logic_edge)
             + round_weight * level(V(round, vss), logic_half, logic_edge);

        // Trimmed current at this temperature
        scale = 1 + temperature_slope * ($temperature - `P_CELSIUS0 - fit_temperature);
        on = level(supply, supply_minimum, supply_edge);
        trimmed = on * mid_current * scale * (1 + trim_step * (code - 31.5));

        // Sink each output, with a knee near ground
        I(iout0, vss) <+ trimmed * (1 + output_sigma * draw0) * tanh(max(V(iout0, vss), 0) / output_knee);
        I(iout1, vss) <+ trimmed * (1 + output_sigma * draw1) * tanh(max(V(iout1, vss), 0) / output_knee);
        I(iout2, vss) <+ trimmed * (1 + output_sigma * draw2) * tanh(max(V(iout2, vss), 0) / output_knee);
        I(iout3, vss) <+ trimmed * (1 + output_sigma * draw3) * tanh(max(V(iout3, vss), 0) / output_knee);
        I(iout4, vss) <+ trimmed * (1 + output_sigma * draw4) * tanh(max(V(iout4, vss), 0) / output_knee);
        I(iout5, vss) <+ trimmed * (1 + output_sigma * draw5) * tanh(max(V(iout5, vss), 0) / output_knee);

        // Source the copy into ical while calibrating, up to the supply
        copy_on = level(V(cal_en, vss), logic_half, logic_edge);
        I(vss, ical) <+ copy_on * trimmed * (1 + copy_gain + copy_sigma * copy_draw)
                        * tanh(max(supply - V(ical, vss), 0) / output_knee);
    end
endmodule

// Clocked comparator as a continuous decision
module originbias_comparator(inp, inn, vddl, comp, vss);
    inout inp, inn, vddl, comp, vss;
    electrical inp, inn, vddl, comp, vss;

    parameter real offset = 0;
    parameter real resolution = 50e-6 from (0:inf);
    parameter real output_resistance = 1e3 from (0:inf);

    real decision;

    analog begin
        decision = 0.5 * (1 + tanh((V(inp, vss) - V(inn, vss) - offset) / resolution));
        I(comp, vss) <+ (V(comp, vss) - decision * V(vddl, vss)) / output_resistance;
    end
endmodule
