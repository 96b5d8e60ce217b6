// Trim logic on two port vectors

module trim_sar_vectors (
    input  logic [4:0] pins_in,
    output logic [8:0] pins_out
);

    // Pin order, most significant bit first
    // pins_in is {clk, rst_n, start, sel, comp} and pins_out is {code[5:0], round, cal_en, done},
    // the order of the d_cosim connection lists in the decks.
    trim_sar core (
        .clk(pins_in[4]),
        .rst_n(pins_in[3]),
        .start(pins_in[2]),
        .sel(pins_in[1]),
        .comp(pins_in[0]),
        .code(pins_out[8:3]),
        .round(pins_out[2]),
        .cal_en(pins_out[1]),
        .done(pins_out[0])
    );

endmodule
