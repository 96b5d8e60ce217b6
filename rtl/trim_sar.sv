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

    logic [2:0] start_sync;
    logic [2:0] sel_sync;
    logic [1:0] state;
    logic [4:0] count;

    logic start_edge;
    logic sel_moved;
    logic busy;
    logic [2:0] bit_index;

    // Detect edges after two synchroniser stages
    assign start_edge = start_sync[1] & ~start_sync[2];
    assign sel_moved = sel_sync[1] ^ sel_sync[2];
    assign busy = (state == SETTLE) || (state == SEARCH);

    // Count bits down from the MSB, two cycles each
    assign bit_index = 3'd5 - count[3:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            sel_sync <= 3'b000;
        end else begin
            start_sync <= {start_sync[1:0], start};
            sel_sync <= {sel_sync[1:0], sel};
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

                    // Decide the bit at the end of its second cycle
                    if (count[0]) begin
                        code[bit_index] <= comp;
                        if (bit_index != 3'd0) begin
                            code[bit_index - 3'd1] <= 1'b1;
                        end else begin
                            state <= HOLD;
                            round <= 1'b1;
                            cal_en <= 1'b0;
                            done <= 1'b1;
                        end
                    end
                end

                default: begin
                    count <= 5'd0;
                end
            endcase
        end
    end

endmodule
