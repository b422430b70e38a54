// Offset calibration sequencer

`timescale 1ns / 1ns

module sar_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bo,
    input  logic       cmp,
    output logic       cal,
    output logic       cmp_clk,
    output logic       ready,
    output logic [4:0] trim
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CLOSE  = 3'd2;
    localparam logic [2:0] START  = 3'd3;
    localparam logic [2:0] IDLE   = 3'd4;

    localparam int SETTLE_CYCLES = 4;
    localparam int START_CYCLES  = 20;

    logic       reset_n;
    logic [1:0] en_sync;
    logic [2:0] phase;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [4:0] trial_mask;
    logic [4:0] next_mask;

    // reset while en is low or bo is high
    assign reset_n = en && !bo;

    // synchronise the release of reset
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], 1'b1};
    end

    assign trial_mask = 5'b00001 << bit_index;
    assign next_mask  = (bit_index == 3'd0) ? 5'b00000 : (trial_mask >> 1);

    // search and close
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= SETTLE;
            count     <= 5'd0;
            bit_index <= 3'd4;
            trim      <= 5'b10000;
            cal       <= 1'b1;
            cmp_clk   <= 1'b0;
            ready     <= 1'b0;
        end else if (en_sync[1]) begin
            case (phase)
                // wait for the amplifier's bias at code 16
                SETTLE: begin
                    if (count == SETTLE_CYCLES - 1) begin
                        count <= 5'd0;
                        phase <= SEARCH;
                        trim  <= trim | trial_mask;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                // hold the trial bit three cycles, then strobe once
                SEARCH: begin
                    if (count == 5'd2) begin
                        cmp_clk <= 1'b1;
                        count   <= count + 5'd1;
                    end else if (count == 5'd3) begin
                        // cmp = 1 says ea's output is above mid, so the trial bit is too large
                        cmp_clk <= 1'b0;
                        count   <= 5'd0;
                        trim    <= (cmp ? (trim & ~trial_mask) : trim) | next_mask;
                        if (bit_index == 3'd0) phase <= CLOSE;
                        else                   bit_index <= bit_index - 3'd1;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                // hand the gate to the amplifier
                CLOSE: begin
                    cal   <= 1'b0;
                    phase <= START;
                end

                // let the output settle before ready
                START: begin
                    if (count == START_CYCLES - 1) begin
                        ready <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
