// Gemsift start-up trim calibration

`timescale 1ns / 1ps

module gemsift_cal #(
    parameter int COLUMNS = 16,
    parameter int VOTES = 3
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [COLUMNS-1:0]     dout,
    output logic                   cal,
    output logic                   ready,
    output logic [5*COLUMNS-1:0]   trim
);

    typedef enum logic [1:0] {SETTLE, SEARCH, FINISH, DONE} state_t;

    logic [1:0] reset_sync;
    logic       run_n;
    logic       search_clock;

    state_t state;
    logic [2:0] step;
    logic [1:0] shot;
    logic [COLUMNS-1:0] first_vote;
    logic [COLUMNS-1:0] second_vote;
    logic [COLUMNS-1:0] sign;
    logic [3:0] magnitude [COLUMNS];
    logic [COLUMNS-1:0] decision;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run_n = reset_sync[1];

    // stop the search registers' clock once READY is up
    // The kit's latch-based gate samples the enable while CLK is low, so a READY raised on a
    // rising edge ends the clock from the next edge and a reset restarts it within a cycle.
    sg13g2_lgcp_1 search_gate (
        .GCLK(search_clock),
        .CLK(clk),
        .GATE(~ready)
    );

    // majority of the two stored votes and the one on DOUT now
    always_comb begin
        for (int c = 0; c < COLUMNS; c++)
            decision[c] = (first_vote[c] & second_vote[c])
                        | (first_vote[c] & dout[c])
                        | (second_vote[c] & dout[c]);
    end

    // sign first, then magnitude bits 8, 4, 2, 1, each kept while the decision does not flip
    always_ff @(posedge search_clock or negedge run_n) begin
        if (!run_n) begin
            state <= SETTLE;
            step <= 3'd0;
            shot <= 2'd0;
            first_vote <= '0;
            second_vote <= '0;
            sign <= '0;
            for (int c = 0; c < COLUMNS; c++) magnitude[c] <= 4'd0;
            cal <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                SETTLE: state <= SEARCH;

                SEARCH: begin
                    if (shot == 2'd0) first_vote <= dout;
                    if (shot == 2'd1) second_vote <= dout;
                    if (shot == 2'(VOTES - 1)) begin
                        shot <= 2'd0;
                        step <= step + 3'd1;
                        for (int c = 0; c < COLUMNS; c++) begin
                            if (step == 3'd0) begin
                                sign[c] <= decision[c];
                                magnitude[c] <= 4'b1000;
                            end else begin
                                // the trial bit is the lowest set bit at or above 8 >> (step - 1)
                                if (decision[c] != sign[c])
                                    magnitude[c] <= (magnitude[c] & ~trial_bit(step))
                                                  | (trial_bit(step) >> 1);
                                else
                                    magnitude[c] <= magnitude[c] | (trial_bit(step) >> 1);
                            end
                        end
                        if (step == 3'd4) state <= FINISH;
                    end else begin
                        shot <= shot + 2'd1;
                    end
                end

                FINISH: begin
                    state <= DONE;
                    cal <= 1'b0;
                    ready <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    function automatic logic [3:0] trial_bit(input logic [2:0] index);
        case (index)
            3'd1: trial_bit = 4'b1000;
            3'd2: trial_bit = 4'b0100;
            3'd3: trial_bit = 4'b0010;
            3'd4: trial_bit = 4'b0001;
            default: trial_bit = 4'b0000;
        endcase
    endfunction

    // pack sign and magnitude a column
    always_comb begin
        for (int c = 0; c < COLUMNS; c++)
            trim[5*c +: 5] = {sign[c], magnitude[c]};
    end

endmodule
