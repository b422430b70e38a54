// Reset testbench

`timescale 1ns / 1ps

module sar_cal_reset_tb;

    localparam real PERIOD_NS = 500.0;
    localparam int  THRESHOLD = 21;
    localparam int  CLOSE_CYCLES = 38;
    localparam int  CLOSE_CYCLES_AFTER_BO = 37;
    localparam int  READY_CYCLES = 36;

    // Outputs are checked this long after en falls or bo rises, which covers a gate netlist's unit delays.
    localparam real CHECK_NS = 20.0;

    logic              clk = 1'b0;
    logic              clock_on = 1'b0;
    logic              en;
    logic              bo;
    logic              forget = 1'b0;
    logic signed [7:0] threshold = THRESHOLD;
    logic              cmp;
    logic              cal;
    logic              cmp_clk;
    logic              ready;
    logic              ka_on;
    logic              bleed_off;
    logic        [4:0] trim;

    // second copy powered up with en tied high, so bo is its only reset
    logic              power_on_bo;
    logic              power_on_cmp;
    logic              power_on_cal;
    logic              power_on_cmp_clk;
    logic              power_on_ready;
    logic              power_on_ka_on;
    logic              power_on_bleed_off;
    logic        [4:0] power_on_trim;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int strobes = 0;
    int edge_at_close = -1;
    int edge_at_ready = -1;
    int power_on_strobes = 0;
    int power_on_edge_at_close = -1;
    int power_on_edge_at_ready = -1;

    sar_cal dut (
        .clk    (clk),
        .en     (en),
        .bo     (bo),
        .cmp    (cmp),
        .cal    (cal),
        .cmp_clk(cmp_clk),
        .ready  (ready),
        .ka_on    (ka_on),
        .bleed_off(bleed_off),
        .trim     (trim)
    );

    amp_model model (
        .trim     (trim),
        .clk      (cmp_clk),
        .threshold(threshold),
        .forget   (forget),
        .cmp      (cmp)
    );

    sar_cal power_on_dut (
        .clk    (clk),
        .en     (1'b1),
        .bo     (power_on_bo),
        .cmp    (power_on_cmp),
        .cal    (power_on_cal),
        .cmp_clk(power_on_cmp_clk),
        .ready  (power_on_ready),
        .ka_on    (power_on_ka_on),
        .bleed_off(power_on_bleed_off),
        .trim     (power_on_trim)
    );

    amp_model power_on_model (
        .trim     (power_on_trim),
        .clk      (power_on_cmp_clk),
        .threshold(threshold),
        .forget   (1'b0),
        .cmp      (power_on_cmp)
    );

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk; else clk = 1'b0;

    // count edges, strobes and the edges of cal falling and ready rising
    always @(posedge clk) edges++;
    always @(posedge cmp_clk) strobes++;
    always @(negedge cal) edge_at_close = edges;
    always @(posedge ready) edge_at_ready = edges;
    always @(posedge power_on_cmp_clk) power_on_strobes++;
    always @(negedge power_on_cal) power_on_edge_at_close = edges;
    always @(posedge power_on_ready) power_on_edge_at_ready = edges;

    // In reset, en low opens the loop with the keep-alive off, and bo with en high closes the
    // loop with the keep-alive on.
    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction is used.
    task automatic expect_state(input string where, input logic [9:0] outputs, input bit at_reset, input logic en_now);
        checks++;
        if ((^outputs) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output cal=%b cmp_clk=%b ready=%b ka_on=%b bleed_off=%b trim=%b", where,
                     outputs[9], outputs[8], outputs[7], outputs[6], outputs[5], outputs[4:0]);
        end else if (at_reset && outputs !== {~en_now, 1'b0, 1'b0, en_now, 1'b1, 5'b10000}) begin
            failures++;
            $display("FAIL %s: not at reset with en=%b, cal=%b cmp_clk=%b ready=%b ka_on=%b bleed_off=%b trim=%b", where,
                     en_now, outputs[9], outputs[8], outputs[7], outputs[6], outputs[5], outputs[4:0]);
        end
    endtask

    task automatic expect_reset(input string where);
        expect_state(where, {cal, cmp_clk, ready, ka_on, bleed_off, trim}, 1'b1, en);
    endtask

    task automatic expect_known(input string where);
        expect_state(where, {cal, cmp_clk, ready, ka_on, bleed_off, trim}, 1'b0, en);
    endtask

    task automatic expect_power_on(input string where, input bit at_reset);
        expect_state(where, {power_on_cal, power_on_cmp_clk, power_on_ready, power_on_ka_on, power_on_bleed_off,
                             power_on_trim}, at_reset, 1'b1);
    endtask

    // check the code and the cycle counts of a search
    // A release from bo with en high starts from a closed loop and waits the hand-over count.
    task automatic expect_search(input string where, input logic ready_now, input logic [4:0] trim_now,
                                 input int release_edge, input int close_edge, input int ready_edge,
                                 input int strobe_count, input bit after_bo);
        checks++;
        if (ready_now !== 1'b1 || trim_now !== THRESHOLD[4:0] || strobe_count != 5
                || close_edge - release_edge != (after_bo ? CLOSE_CYCLES_AFTER_BO : CLOSE_CYCLES)
                || ready_edge - close_edge != READY_CYCLES) begin
            failures++;
            $display("FAIL %s: ready=%b trim=%b, %0d strobes, cal fell after %0d cycles, ready rose %0d cycles later",
                     where, ready_now, trim_now, strobe_count, close_edge - release_edge, ready_edge - close_edge);
        end
    endtask

    // run a whole search from the release of reset
    task automatic full_search(input string where);
        int release_edge;
        bit after_bo;
        after_bo = (cal === 1'b0);
        release_edge = edges;
        strobes = 0;
        edge_at_close = -1;
        edge_at_ready = -1;
        en = 1'b1;
        bo = 1'b0;
        repeat (110) begin
            @(posedge clk);
            #(CHECK_NS) expect_known(where);
        end
        expect_search(where, ready, trim, release_edge, edge_at_close, edge_at_ready, strobes, after_bo);
    endtask

    // release, then reset by en or bo after each number of cycles, at two clock phases
    task automatic reset_at_every_cycle(input bit by_bo);
        string name = by_bo ? "bo rose" : "en fell";
        for (int cycles = 0; cycles <= 80; cycles++) begin
            for (int phase = 0; phase < 2; phase++) begin
                forget = 1'b1;
                #(phase == 0 ? 120.0 : 370.0);
                forget = 1'b0;
                if (by_bo) bo = 1'b0;
                else en = 1'b1;
                repeat (cycles) @(posedge clk);
                #(phase == 0 ? 80.0 : 300.0);
                if (by_bo) bo = 1'b1;
                else en = 1'b0;
                #(CHECK_NS) expect_reset($sformatf("%s after %0d cycles", name, cycles));

                // hold reset with the clock running
                repeat (2) @(posedge clk);
                #(CHECK_NS) expect_reset($sformatf("%s after %0d cycles, held", name, cycles));
            end
        end
    endtask

    initial begin
        int release_edge;

        $display("sar_cal_reset_tb: power-up with the clock stopped");

        // assert reset from unknown en and bo with no clock edge at all
        #10 en = 1'b0;
        power_on_bo = 1'b1;
        #(CHECK_NS) expect_reset("en low, bo unknown, clock stopped");
        expect_power_on("power-up with en high, bo high, clock stopped", 1'b1);
        bo = 1'b0;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #(CHECK_NS) expect_reset("en low, clock running");
        expect_power_on("power-up with bo high, clock running", 1'b1);

        $display("sar_cal_reset_tb: search after bo falls at power-up");

        // release the copy powered up with en high
        #(100.0);
        power_on_bo = 1'b0;
        release_edge = edges;
        repeat (110) begin
            @(posedge clk);
            #(CHECK_NS);
            expect_power_on("search after power-up", 1'b0);
            expect_reset("en low during the search after power-up");
        end
        expect_search("search after power-up", power_on_ready, power_on_trim, release_edge,
                      power_on_edge_at_close, power_on_edge_at_ready, power_on_strobes, 1'b1);
        #(100.0);
        power_on_bo = 1'b1;
        #(CHECK_NS);
        expect_power_on("bo rose after ready", 1'b1);

        $display("sar_cal_reset_tb: en falling at every cycle of the sequence");

        // drop en after each number of cycles, at two phases of the clock
        reset_at_every_cycle(1'b0);

        $display("sar_cal_reset_tb: search after the resets");

        // a later search must still find the code
        #100 full_search("search after the resets");
        en = 1'b0;
        #(CHECK_NS) expect_reset("en fell after ready");

        $display("sar_cal_reset_tb: bo rising at every cycle of the sequence");

        // raise bo after each number of cycles with en high, at two phases of the clock
        bo = 1'b1;
        #(100.0);
        en = 1'b1;
        reset_at_every_cycle(1'b1);

        $display("sar_cal_reset_tb: search after the bo resets");

        // start a whole search by dropping bo with en high
        #100 full_search("search after the bo resets");
        bo = 1'b1;
        #(CHECK_NS) expect_reset("bo rose after ready");

        $display("sar_cal_reset_tb: %0d checks", checks);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
