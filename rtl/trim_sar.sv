// Trim search logic

module trim_sar (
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

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // Decision counts within the search, one slot a bit
    // The MSB trial starts from the settled mid-scale, and the steps of bits 4 to 1 need
    // 2.5 us to settle to 0.1 LSB on ical's 0.38 us, so the slots are 2, 3, 3, 3, 3 and 2
    // cycles from the MSB down.
    localparam logic [4:0] DECIDE_5 = 5'd1;
    localparam logic [4:0] DECIDE_4 = 5'd4;
    localparam logic [4:0] DECIDE_3 = 5'd7;
    localparam logic [4:0] DECIDE_2 = 5'd10;
    localparam logic [4:0] DECIDE_1 = 5'd13;
    localparam logic [4:0] DECIDE_0 = 5'd15;

    // End the calibration one cycle after the last decision
    // Switching the copy leg off kicks the outputs for about 0.2 us, so round and
    // cal_en move two cycles before done, while the fan-out's bypass still holds them.
    localparam logic [4:0] FINISH_CAL = DECIDE_0 + 5'd1;

    // Raise done once the sel synchroniser has flushed after the last decision
    localparam logic [4:0] FINISH = DECIDE_0 + 5'd3;

    logic [2:0] start_sync;
    logic [1:0] state;
    logic [4:0] count;

    // sel edge capture
    logic sel_rise_toggle;
    logic sel_fall_toggle;
    logic [2:0] sel_rise_sync;
    logic [2:0] sel_fall_sync;

    logic start_edge;
    logic listening;
    logic sel_moved;
    logic busy;
    logic decide;
    logic [2:0] bit_index;

    assign start_edge = start_sync[1] & ~start_sync[2];
    assign busy = (state == SETTLE) || (state == SEARCH);

    // Listen for sel until the last decision
    assign listening = (state == SETTLE) || ((state == SEARCH) && (count <= DECIDE_0));

    // Toggle on every sel edge, however short the pulse
    // The toggles run on sel itself, so a pulse between two clock edges still
    // leaves a change behind for the synchronisers to find.
    always_ff @(posedge sel or negedge rst_n) begin
        if (!rst_n) begin
            sel_rise_toggle <= 1'b0;
        end else if (listening) begin
            sel_rise_toggle <= ~sel_rise_toggle;
        end
    end

    always_ff @(negedge sel or negedge rst_n) begin
        if (!rst_n) begin
            sel_fall_toggle <= 1'b0;
        end else if (listening) begin
            sel_fall_toggle <= ~sel_fall_toggle;
        end
    end

    // Synchronise in two stages and keep a third to compare
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            sel_rise_sync <= 3'b000;
            sel_fall_sync <= 3'b000;
        end else begin
            start_sync <= {start_sync[1:0], start};
            sel_rise_sync <= {sel_rise_sync[1:0], sel_rise_toggle};
            sel_fall_sync <= {sel_fall_sync[1:0], sel_fall_toggle};
        end
    end

    assign sel_moved = (sel_rise_sync[1] ^ sel_rise_sync[2]) | (sel_fall_sync[1] ^ sel_fall_sync[2]);

    // Map the search count to its bit
    always_comb begin
        decide = 1'b1;
        if (count == DECIDE_5) begin
            bit_index = 3'd5;
        end else if (count == DECIDE_4) begin
            bit_index = 3'd4;
        end else if (count == DECIDE_3) begin
            bit_index = 3'd3;
        end else if (count == DECIDE_2) begin
            bit_index = 3'd2;
        end else if (count == DECIDE_1) begin
            bit_index = 3'd1;
        end else if (count == DECIDE_0) begin
            bit_index = 3'd0;
        end else begin
            bit_index = 3'd0;
            decide = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= 5'd0;
            code <= MID_SCALE;
            round <= 1'b0;
            cal_en <= 1'b0;
            done <= 1'b0;
        end else if (start_edge || (busy && sel_moved)) begin
            // Restart at mid-scale, also when the supply moved during a search
            state <= SETTLE;
            count <= 5'd0;
            code <= MID_SCALE;
            round <= 1'b0;
            cal_en <= 1'b1;
            done <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 5'd1;
                    if (count == 5'd31) begin
                        state <= SEARCH;
                        count <= 5'd0;
                    end
                end

                SEARCH: begin
                    count <= count + 5'd1;

                    // Decide the bit at the end of its slot and try the next
                    if (decide) begin
                        code[bit_index] <= comp;
                        if (bit_index != 3'd0) begin
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end

                    // Add half an LSB and switch the calibration off
                    if (count == FINISH_CAL) begin
                        round <= 1'b1;
                        cal_en <= 1'b0;
                    end

                    // Finish once no sel move can still be in the synchronisers
                    if (count == FINISH) begin
                        state <= HOLD;
                        done <= 1'b1;
                    end
                end

                default: begin
                    count <= 5'd0;
                end
            endcase
        end
    end

endmodule
