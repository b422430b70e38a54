// Cosimulation wrapper of sar_cal

`timescale 1ns / 1ns

// d_cosim maps the first node of each port list in the a-device to the top bit
// of the vector, so the node lists read [clk en cmp bo powered] and
// [cal_n cmp_clk ready ka_on bleed_off_n trim4_n trim3 trim2 trim1 trim0].
// The outputs whose reset value is 1 leave inverted, because the bridges read 0
// until Icarus first reports, and inverting bridges then give the reset state
// from the first operating point.
module sar_cal_cosim (
    input  logic [4:0] digital_in,
    output logic [9:0] digital_out
);

    // Seed of the trim code that the registers hold after a supply loss
    localparam int POWER_UP_SEED = 11;

    logic       clk, en, cmp, bo, powered;
    logic       cal;
    logic       bleed_off;
    logic [4:0] trim;
    logic [4:0] power_up_trim;

    assign {clk, en, cmp, bo, powered} = digital_in;

    // read the inputs only on a held supply
    // While the registers are loaded below the hold level the inputs are passed as inactive,
    // so a reset that is asserted when the supply rises reaches sar_cal as an edge, as it
    // would reach a flop that has just become able to hold its state.
    sar_cal core (
        .clk      (clk & powered),
        .en       (en | ~powered),
        .bo       (bo & powered),
        .cmp      (cmp),
        .cal      (cal),
        .cmp_clk  (digital_out[8]),
        .ready    (digital_out[7]),
        .ka_on    (digital_out[6]),
        .bleed_off(bleed_off),
        .trim     (trim)
    );

    assign digital_out[9]   = ~cal;
    assign digital_out[5]   = ~bleed_off;
    assign digital_out[4]   = ~trim[4];
    assign digital_out[3:0] = trim[3:0];

    // draw the power-up trim code from the seed
    // The top bits of a multiplicative hash are taken, because Icarus's seeded $random and
    // $urandom give 0 in their low bits on the first draw from a small seed.
    initial power_up_trim = 5'((32'(POWER_UP_SEED) * 32'd2654435761) >> 27);

    // load the adverse state while the supply is below the hold level
    // Icarus starts every register at x, which a reset clears at once. A flop that loses its
    // supply comes back in any state, so the state that does most harm is loaded instead: the
    // search finished, the loop closed, the keep-alive released, the bleeder on, ready high and
    // a seeded code.
    // Only a reset clears it.
    always @(powered or power_up_trim) begin
        if (powered !== 1'b1) begin
            force core.en_sync   = 2'b11;
            force core.phase     = 3'd4;
            force core.count     = 6'd0;
            force core.bit_index = 3'd0;
            force core.trim      = power_up_trim;
            force core.open_loop = 1'b0;
            force core.released  = 1'b1;
            force core.bleeding  = 1'b1;
            force core.cmp_clk   = 1'b0;
            force core.ready     = 1'b1;
        end else begin
            release core.en_sync;
            release core.phase;
            release core.count;
            release core.bit_index;
            release core.trim;
            release core.open_loop;
            release core.released;
            release core.bleeding;
            release core.cmp_clk;
            release core.ready;
        end
    end

endmodule
