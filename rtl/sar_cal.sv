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
    output logic       ka_on,
    output logic       bleed_off,
    output logic [4:0] trim
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CLOSE  = 3'd2;
    localparam logic [2:0] START  = 3'd3;
    localparam logic [2:0] IDLE   = 3'd4;
    localparam logic [2:0] RELEASE = 3'd5;

    localparam int HANDOVER_CYCLES = 8;
    localparam int SETTLE_CYCLES   = 4;
    localparam int START_UP_CYCLES = 13;
    localparam int RELEASE_CYCLES  = 2;
    localparam int BLEED_CYCLES    = 26;
    localparam int START_CYCLES    = 36;

    logic       reset_n;
    logic [1:0] en_sync;
    logic [2:0] phase;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [4:0] trial_mask;
    logic [4:0] next_mask;
    logic       open_loop;
    logic       released;
    logic       bleeding;
    logic       handed_over;
    logic       hand_over_done;

    // reset while en is low or bo is high
    assign reset_n = en && !bo;

    // open the loop while en is low and during the search
    assign cal = !en || open_loop;

    // keep the keep-alive on from en until a close releases it
    // Only en and the reset act on it, so a brown-out or a stopped clock never turns it off.
    assign ka_on = en && !released;

    // bleeder off while the loop is open, and on only once the main loop holds the output alone
    assign bleed_off = cal || !bleeding;

    // synchronise the release of reset
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], 1'b1};
    end

    // last cycle of the hand-over after a brown-out, which opens the loop
    assign hand_over_done = en_sync[1] && phase == SETTLE && !open_loop && count == HANDOVER_CYCLES - 1;

    assign trial_mask = 5'b00001 << bit_index;
    assign next_mask  = (bit_index == 3'd0) ? 5'b00000 : (trial_mask >> 1);

    // open the loop for the search, and close it at once on a brown-out
    // en low opens the loop, so a search after en rises starts at once. bo with en high closes
    // it, so the main loop keeps the output until the keep-alive has held it for the hand-over
    // count; a 1 uA amplifier cannot catch a load that the main pass device drops in nanoseconds.
    always_ff @(posedge clk or negedge en or posedge bo) begin
        if (!en)                               open_loop <= 1'b1;
        else if (bo)                           open_loop <= 1'b0;
        else if (en_sync[1] && phase == CLOSE) open_loop <= 1'b0;
        else if (hand_over_done)               open_loop <= 1'b1;
    end

    // hand over, search and close
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= SETTLE;
            count       <= 6'd0;
            bit_index   <= 3'd4;
            trim        <= 5'b10000;
            released    <= 1'b0;
            bleeding    <= 1'b0;
            handed_over <= 1'b0;
            cmp_clk     <= 1'b0;
            ready       <= 1'b0;
        end else if (en_sync[1]) begin
            case (phase)
                // give the keep-alive the output, open the loop and wait for the amplifier at code 16
                // After en rises the keep-alive is still bringing the output up, and the output's
                // slope reaches ea's folding node through its lead capacitor, so the first strobe
                // waits for the output to settle. After a hand-over it has settled already.
                SETTLE: begin
                    if (!open_loop) begin
                        if (hand_over_done) begin
                            count       <= 6'd0;
                            handed_over <= 1'b1;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end else if (count == (handed_over ? SETTLE_CYCLES : START_UP_CYCLES) - 1) begin
                        count <= 6'd0;
                        phase <= SEARCH;
                        trim  <= trim | trial_mask;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // hold the trial bit three cycles, then strobe once
                SEARCH: begin
                    if (count == 6'd2) begin
                        cmp_clk <= 1'b1;
                        count   <= count + 6'd1;
                    end else if (count == 6'd3) begin
                        // cmp = 1 says ea's output is above mid, so the trial bit is too large
                        cmp_clk <= 1'b0;
                        count   <= 6'd0;
                        trim    <= (cmp ? (trim & ~trial_mask) : trim) | next_mask;
                        if (bit_index == 3'd0) begin
                            phase    <= RELEASE;
                            released <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // let the keep-alive settle at its lower level, under the main loop's
                RELEASE: begin
                    if (count == RELEASE_CYCLES - 1) begin
                        count <= 6'd0;
                        phase <= CLOSE;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // hand the gate to the amplifier, which takes the output from below
                CLOSE: begin
                    phase <= START;
                end

                // turn the bleeder on once the keep-alive has stopped, then let the output settle
                START: begin
                    if (count == BLEED_CYCLES - 1) bleeding <= 1'b1;
                    if (count == START_CYCLES - 1) begin
                        ready <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
