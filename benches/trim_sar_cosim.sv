// Trim logic for co-simulation

`timescale 1ns / 1ns

module trim_sar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sel,
    input  logic       comp,
    output logic [5:0] code,
    output logic       round,
    output logic       cal_en,
    output logic       done
);

    logic power_on = 1'b1;
    logic core_rst_n;

    // Release the power-on state after 1 ns
    // The RTL's asynchronous reset acts on an edge, and the pin is already low when a run
    // begins, so present a falling edge to it once, as the flip-flops' level-sensitive reset would see.
    initial #1 power_on = 1'b0;
    assign core_rst_n = power_on | rst_n;

    trim_sar core (
        .clk(clk),
        .rst_n(core_rst_n),
        .start(start),
        .sel(sel),
        .comp(comp),
        .code(code),
        .round(round),
        .cal_en(cal_en),
        .done(done)
    );

endmodule
