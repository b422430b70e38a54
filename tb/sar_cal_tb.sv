// Calibration search testbench

`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real PERIOD_NS = 500.0;
    localparam int  CLOSE_CYCLES = 38;
    localparam int  CLOSE_CYCLES_AFTER_BO = 37;
    localparam int  RELEASE_CYCLES = 2;
    localparam int  BLEED_CYCLES = 26;
    localparam int  READY_CYCLES = 36;

    // Outputs are checked this long after an edge, which covers a gate netlist's unit delays.
    localparam real CHECK_NS = 20.0;

    logic              clk = 1'b0;
    logic              clock_on = 1'b1;
    logic              en = 1'b0;
    logic              bo = 1'b0;
    logic              forget = 1'b0;
    logic signed [7:0] threshold = 8'sd0;
    logic              cmp;
    logic              cal;
    logic              cmp_clk;
    logic              ready;
    logic              ka_on;
    logic              bleed_off;
    logic        [4:0] trim;

    int    failures = 0;
    int    edges = 0;
    int    edge_at_release, edge_at_close, edge_at_ready, edge_at_ka_off, edge_at_bleed;
    int    ka_falls;
    int    close_cycles;
    int    strobes;
    real   trim_changed_at;
    real   strobe_at;
    logic  searching = 1'b0;
    logic  idle = 1'b0;
    string case_name = "search";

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

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk; else clk = 1'b0;

    always @(posedge clk) edges++;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, threshold %0d, at %0t: %s", case_name, threshold, $time, what);
    endtask

    // en low opens the loop and turns the keep-alive off; bo closes the loop and keeps it on
    task automatic expect_reset(input string what);
        if ({cal, cmp_clk, ready, ka_on, bleed_off, trim} !== {~en, 1'b0, 1'b0, en, 1'b1, 5'b10000})
            fail($sformatf("%s: en=%b cal=%b cmp_clk=%b ready=%b ka_on=%b bleed_off=%b trim=%b", what, en, cal, cmp_clk,
                           ready, ka_on, bleed_off, trim));
    endtask

    // check for unknown outputs at every edge
    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction is used.
    always @(posedge clk) begin
        #(CHECK_NS);
        if ((^{cal, cmp_clk, ready, ka_on, bleed_off, trim}) === 1'bx)
            fail($sformatf("unknown output %b %b %b %b %b %b", cal, cmp_clk, ready, ka_on, bleed_off, trim));
    end

    // check the reset values at every edge while bo is high
    always @(posedge clk) begin
        if (bo === 1'b1) begin
            #(CHECK_NS);
            if (bo === 1'b1) expect_reset("outputs moved while bo was high");
        end
    end

    // record cycle counts
    always @(negedge cal) if (en) edge_at_close = edges;
    always @(posedge ready) edge_at_ready = edges;
    always @(negedge bleed_off) if (en) edge_at_bleed = edges;
    always @(negedge ka_on) begin
        if (en) begin
            ka_falls++;
            edge_at_ka_off = edges;
        end
    end

    // count strobes from the last reset
    always @(posedge bo or negedge en) strobes = 0;

    // check the trial code and its settling at every strobe
    always @(trim) trim_changed_at = $realtime;

    always @(posedge cmp_clk) begin
        strobe_at = $realtime;
        if (!searching) begin
            fail("strobe outside the search");
        end else begin
            if (strobes > 4) begin
                fail("more than five strobes");
            end else begin
                if (trim[4 - strobes] !== 1'b1) fail("trial bit not set at strobe");
                if ((trim & ((5'b00001 << (4 - strobes)) - 5'd1)) !== 5'd0) fail("lower bits set at strobe");
            end
            if ($realtime - trim_changed_at < 3.0 * PERIOD_NS - CHECK_NS) fail("strobe before three cycles of settling");
            strobes++;
        end
    end

    // check that a decision waits half a period after the strobe
    always @(trim) begin
        if (searching && strobes > 0 && $realtime - strobe_at < PERIOD_NS / 2.0) fail("decision within half a period of the strobe");
    end

    // check that nothing moves once ready
    always @(trim or cal or ready or cmp_clk or ka_on or bleed_off) begin
        if (idle && en) fail("output changed after ready");
    end

    function automatic logic [4:0] expected_code(input int value);
        if (value < 0) return 5'd0;
        if (value > 31) return 5'd31;
        return value[4:0];
    endfunction

    // name the phase that bo hits
    function automatic string phase_name(input int cycles, input real offset_ns);
        int bit_number;
        if (cycles < 2) return "en synchroniser";
        if (cycles < 15) return "settle count";
        if (cycles >= 74) return "after ready";
        if (cycles >= 38) return "start count";
        if (cycles == 37) return "close";
        if (offset_ns < CHECK_NS && cycles >= 19 && (cycles - 19) % 4 == 0 && cycles <= 35)
            return $sformatf("bit %0d decision", 4 - (cycles - 19) / 4);
        if (cycles >= 35) return "keep-alive release";
        bit_number = 4 - (cycles - 15) / 4;
        case ((cycles - 15) % 4)
            0:       return $sformatf("bit %0d trial set", bit_number);
            3:       return $sformatf("bit %0d strobe high", bit_number);
            default: return $sformatf("bit %0d waiting", bit_number);
        endcase
    endfunction

    // hold reset with en low and check its outputs
    task automatic start_case(input string name, input int value);
        case_name = name;
        threshold = value[7:0];
        forget = 1'b1;
        en = 1'b0;
        bo = 1'b0;
        @(posedge clk);
        @(posedge clk);
        forget = 1'b0;
        #(CHECK_NS);
        expect_reset("wrong outputs in reset");
    endtask

    // mark the release of reset for the cycle counts
    task automatic mark_release();
        strobes = 0;
        edge_at_release = edges;
        edge_at_close = -1;
        edge_at_ready = -1;
        edge_at_ka_off = -1;
        edge_at_bleed = -1;
        ka_falls = 0;
        searching = 1'b1;

        // after a brown-out the loop is closed and opens only after the hand-over count
        close_cycles = (cal === 1'b0) ? CLOSE_CYCLES_AFTER_BO : CLOSE_CYCLES;
    endtask

    // raise bo for width_ns and check every output before the next clock edge
    task automatic pulse_bo(input real width_ns);
        int edge_before;
        edge_before = edges;
        idle = 1'b0;
        forget = 1'b1;
        bo = 1'b1;
        if (width_ns < CHECK_NS) begin
            #(width_ns);
            bo = 1'b0;
            mark_release();
            #(CHECK_NS - width_ns);
        end else begin
            #(CHECK_NS);
        end
        forget = 1'b0;
        if (edges != edge_before) fail("bench error, a clock edge fell inside the reset check");
        expect_reset("bo rose and the outputs did not reset");
        if (width_ns >= CHECK_NS) begin
            #(width_ns - CHECK_NS);
            bo = 1'b0;
            mark_release();
        end
    endtask

    // wait for close and ready, then check the counts, the code and the idle state
    task automatic check_search();
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                repeat (110) @(posedge clk);
                fail("ready never rose");
            end
        join_any
        disable fork;
        #(CHECK_NS);
        searching = 1'b0;

        if (edge_at_close < 0)
            fail("cal never fell after the release");
        else if (edge_at_close - edge_at_release != close_cycles)
            fail($sformatf("release to cal falling took %0d cycles", edge_at_close - edge_at_release));
        if (edge_at_close >= 0 && edge_at_ready - edge_at_close != READY_CYCLES)
            fail($sformatf("cal falling to ready took %0d cycles", edge_at_ready - edge_at_close));
        if (strobes != 5) fail($sformatf("%0d strobes", strobes));
        if (edge_at_bleed - edge_at_close != BLEED_CYCLES)
            fail($sformatf("cal falling to bleed_off falling took %0d cycles", edge_at_bleed - edge_at_close));
        if (ka_falls != 1)
            fail($sformatf("ka_on fell %0d times in the search", ka_falls));
        else if (edge_at_close - edge_at_ka_off != RELEASE_CYCLES + 1)
            fail($sformatf("ka_on falling to cal falling took %0d cycles", edge_at_close - edge_at_ka_off));
        if (trim !== expected_code(threshold))
            fail($sformatf("chose code %0d, expected %0d", trim, expected_code(threshold)));

        // stay idle for a while with the clock running
        idle = 1'b1;
        repeat (40) @(posedge clk);
        if ({cal, cmp_clk, ready, ka_on, bleed_off} !== 5'b00100) fail("wrong outputs while idle");
        idle = 1'b0;
    endtask

    // drop en between edges and check the reset
    task automatic end_case();
        #(PERIOD_NS / 3.0);
        en = 1'b0;
        #(CHECK_NS);
        expect_reset("en falling did not reset");
    endtask

    // release en at a phase of the clock and run a whole search
    task automatic run_search(input int value, input real en_phase_ns);
        start_case("search", value);
        #(en_phase_ns);
        en = 1'b1;
        mark_release();
        check_search();
        end_case();
    endtask

    // raise bo at one point of a search, hold it or pulse it, then check the search that follows
    task automatic bo_case(input string name, input int cycles, input real offset_ns, input real width_ns,
                           input int first, input int second);
        start_case(name, first);
        #(100.0 - CHECK_NS);
        en = 1'b1;
        mark_release();

        // move to the point where bo rises
        if (cycles == 0) begin
            #(offset_ns - 100.0);
        end else begin
            repeat (cycles) @(posedge clk);
            #(offset_ns);
        end

        // change the threshold so that no decision can survive the reset
        threshold = second[7:0];
        pulse_bo(width_ns);
        check_search();
        end_case();
    endtask

    // hold reset for 30 cycles, longer than a search, and check it at every edge
    task automatic hold_reset(input string what, input real phase_ns);
        repeat (30) begin
            @(posedge clk);
            #(CHECK_NS) expect_reset(what);
        end
        #(phase_ns - CHECK_NS);
    endtask

    // change en and bo together, after cycles edges of a search where one runs
    task automatic together_case(input int kind, input int cycles, input real phase_ns, input int value);
        string names[4] = '{"en and bo rising", "en and bo falling", "bo falling as en rises", "bo rising as en falls"};
        start_case($sformatf("%s, %0.0f ns after an edge", names[kind], phase_ns), value);
        if (kind == 1 || kind == 3) case_name = $sformatf("%s, after edge %0d", case_name, cycles);

        // start a search where one is interrupted
        if (kind == 1 || kind == 3) begin
            #(100.0 - CHECK_NS);
            en = 1'b1;
            mark_release();
            repeat (cycles) @(posedge clk);
            #(phase_ns);
        end

        case (kind)
            // hold reset until bo falls
            0: begin
                #(phase_ns);
                en = 1'b1;
                bo = 1'b1;
                #(CHECK_NS) expect_reset("en and bo rose together");
                hold_reset("bo high after en and bo rose", phase_ns);
                bo = 1'b0;
            end

            // hold reset until en rises
            1: begin
                bo = 1'b1;
                #(CHECK_NS) expect_reset("bo rose and the outputs did not reset");
                repeat (2) @(posedge clk);
                #(phase_ns);
                en = 1'b0;
                bo = 1'b0;
                #(CHECK_NS) expect_reset("en and bo fell together");
                hold_reset("en low after en and bo fell", phase_ns);
                en = 1'b1;
            end

            // start the search from the change
            2: begin
                #(phase_ns);
                bo = 1'b1;
                #(CHECK_NS) expect_reset("bo rose with en low");
                repeat (3) @(posedge clk);
                #(phase_ns);
                en = 1'b1;
                bo = 1'b0;
            end

            // reset at once and hold until en rises again
            default: begin
                idle = 1'b0;
                en = 1'b0;
                bo = 1'b1;
                #(CHECK_NS) expect_reset("bo rose as en fell");
                repeat (3) @(posedge clk);
                #(phase_ns);
                bo = 1'b0;
                #(CHECK_NS) expect_reset("bo fell with en low");
                hold_reset("en low after bo fell", phase_ns);
                en = 1'b1;
            end
        endcase

        mark_release();
        check_search();
        end_case();
    endtask

    // stop the clock after ready, raise bo, and check that nothing but the reset acts
    // Kind 0 drops bo with the clock stopped and then restarts it, kind 1 restarts the clock
    // first, and kind 2 drops en with bo still high.
    task automatic stopped_clock_case(input int kind, input real phase_ns, input int value);
        string names[3] = '{"bo falling before the clock restarts", "the clock restarting before bo falls", "en falling with bo high"};
        int edge_before;
        run_search_open(value);
        case_name = $sformatf("clock stopped, %s, %0.0f ns after an edge", names[kind], phase_ns);
        @(posedge clk);
        #(phase_ns);
        clock_on = 1'b0;
        idle = 1'b0;
        #(PERIOD_NS);
        edge_before = edges;

        // raise bo and hold it for 20 us with no clock
        forget = 1'b1;
        bo = 1'b1;
        repeat (20) begin
            #(1000.0);
            expect_reset("bo high with the clock stopped");
        end
        forget = 1'b0;

        case (kind)
            0: begin
                bo = 1'b0;
                repeat (20) begin
                    #(1000.0);
                    expect_reset("bo released with the clock stopped");
                end
                if (edges != edge_before) fail("bench error, the clock ran while stopped");
                clock_on = 1'b1;
                mark_release();
            end
            1: begin
                clock_on = 1'b1;
                repeat (6) begin
                    @(posedge clk);
                    #(CHECK_NS) expect_reset("bo high after the clock restarted");
                end
                #(phase_ns);
                bo = 1'b0;
                mark_release();
            end
            default: begin
                en = 1'b0;
                #(CHECK_NS) expect_reset("en fell with bo high and the clock stopped");
                #(5000.0);
                expect_reset("en low with bo high and the clock stopped");
                bo = 1'b0;
                clock_on = 1'b1;
                repeat (3) @(posedge clk);
                #(phase_ns);
                en = 1'b1;
                mark_release();
            end
        endcase
        check_search();
        end_case();
    endtask

    // run a whole search and leave it idle with en high
    task automatic run_search_open(input int value);
        start_case("search before the clock stops", value);
        #(100.0);
        en = 1'b1;
        mark_release();
        check_search();
    endtask

    int  runs = 0;
    int  cycle_list[$];
    real offset_ns;
    real offsets[3] = '{5.0, 250.0, 470.0};
    real pulse_widths[4] = '{500.0, 250.0, 5.0, 2.0};
    real pulse_offsets[4] = '{30.0, 130.0, 320.0, 470.0};
    real together_phases[2] = '{100.0, 380.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        $display("sar_cal_tb: search for every threshold from -1 to 32");
        for (int value = -1; value <= 32; value++) begin
            run_search(value, (value % 2 == 0) ? 100.0 : 380.0);
            runs++;
        end
        $display("sar_cal_tb: %0d searches run", runs);

        $display("sar_cal_tb: bo raised 5, 250 and 470 ns after every edge of the sequence, held three cycles");
        for (int cycles = 0; cycles <= 80; cycles++) cycle_list.push_back(cycles);
        cycle_list.push_back(120);
        runs = 0;
        foreach (cycle_list[index]) begin
            foreach (offsets[offset]) begin
                // Before the first edge en rises 100 ns after edge 0, so bo then rises 5 ns after en.
                offset_ns = (cycle_list[index] == 0 && offsets[offset] < 100.0) ? 105.0 : offsets[offset];
                bo_case($sformatf("bo %0.0f ns after edge %0d (%s)", offset_ns, cycle_list[index],
                                  phase_name(cycle_list[index], offset_ns)),
                        cycle_list[index], offset_ns, 3.0 * PERIOD_NS,
                        (7 * runs) % 34 - 1, (11 * runs + 16) % 34 - 1);
                runs++;
            end
        end
        $display("sar_cal_tb: %0d bo cases run", runs);

        $display("sar_cal_tb: bo pulses of 500, 250, 5 and 2 ns at four phases, in bit 3 and after ready");
        runs = 0;
        foreach (pulse_widths[width]) begin
            foreach (pulse_offsets[offset]) begin
                for (int point = 0; point < 2; point++) begin
                    bo_case($sformatf("bo pulse of %0.0f ns, %0.0f ns after edge %0d", pulse_widths[width],
                                      pulse_offsets[offset], point == 0 ? 22 : 80),
                            point == 0 ? 22 : 80, pulse_offsets[offset], pulse_widths[width],
                            (5 * runs) % 34 - 1, (13 * runs + 9) % 34 - 1);
                    runs++;
                end
            end
        end
        $display("sar_cal_tb: %0d bo pulses run", runs);

        $display("sar_cal_tb: en and bo changing together");
        runs = 0;
        for (int kind = 0; kind < 4; kind++) begin
            foreach (together_phases[phase]) begin
                for (int point = 0; point < ((kind == 1 || kind == 3) ? 2 : 1); point++) begin
                    together_case(kind, point == 0 ? 22 : 80, together_phases[phase], (9 * runs) % 34 - 1);
                    runs++;
                end
            end
        end
        $display("sar_cal_tb: %0d cases of en and bo together run", runs);

        $display("sar_cal_tb: bo with the clock stopped, released before and after the clock restarts, and en falling");
        runs = 0;
        for (int kind = 0; kind < 3; kind++) begin
            foreach (together_phases[phase]) begin
                stopped_clock_case(kind, together_phases[phase], (15 * runs + 4) % 34 - 1);
                runs++;
            end
        end
        $display("sar_cal_tb: %0d stopped-clock cases run", runs);

        $display("search_failures = %0d", failures);
        $finish;
    end

endmodule
