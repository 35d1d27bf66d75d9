// Self-checking testbench for the VENMIX control logic.
`timescale 1ns / 1ps

module venmix_ctrl_tb;

    localparam real PERIOD_NS = 31.25;  // SoC reference, 32 MHz
    localparam real GATE_NS = 0.1;      // outputs are sampled this long after any edge
    localparam int SYNC_STAGES = 2;
    localparam int NEVER = 1 << 30;
    localparam int MAX_EDGES = 4_000_000;
    localparam int MAX_REPORTS = 20;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    logic GAIN_LOW = 1'b0;
    logic BIAS_EN, RF_EN, LOW_GAIN, READY;

    venmix_ctrl dut (.*);

    int bias_cycles, rf_cycles, gain_cycles;
    int failures = 0;
    int edges = 0;
    bit clock_on = 1'b1;
    bit checking = 1'b0;
    realtime last_rise = -1.0;

    // CLOCK
    always begin
        #(PERIOD_NS / 2);
        if (clock_on) CLK = ~CLK;
    end

    always @(posedge CLK) begin
        edges++;
        last_rise = $realtime;
        if (edges > MAX_EDGES) begin
            fail("watchdog: the run passed its edge budget");
            finish_run();
        end
    end

    // CHECKS
    function automatic void fail(string what);
        failures++;
        if (failures <= MAX_REPORTS) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endfunction

    function automatic logic [3:0] outputs();
        return {BIAS_EN, RF_EN, LOW_GAIN, READY};
    endfunction

    function automatic string show(logic [3:0] value);
        return $sformatf("BIAS_EN %b RF_EN %b LOW_GAIN %b READY %b", value[3], value[2], value[1], value[0]);
    endfunction

    task automatic expect_outputs(logic [3:0] expected, string where);
        if (outputs() !== expected)
            fail($sformatf("%s: %s, expected %s", where, show(outputs()), show(expected)));
    endtask

    // Outputs move on a rising CLK edge, or all fall together when EN or RST_N falls.
    always @(BIAS_EN, RF_EN, LOW_GAIN, READY) begin
        if (checking && $realtime != last_rise && !(outputs() === 4'b0000 && !(EN && RST_N)))
            fail($sformatf("outputs moved between clock edges: %s", show(outputs())));
    end

    // Order of the enables, and the gain moving only while READY is low
    always @(posedge CLK) begin : order
        logic [3:0] previous;
        previous = outputs();
        #GATE_NS;
        if (checking) begin
            if ((READY && !RF_EN) || (RF_EN && !BIAS_EN) || (LOW_GAIN && !RF_EN))
                fail($sformatf("enables out of order: %s", show(outputs())));
            if (LOW_GAIN !== previous[1] && (READY || previous[0]))
                fail("LOW_GAIN moved while READY was high");
        end
    end

    always @(negedge BIAS_EN, negedge RF_EN) begin
        if (checking && EN && RST_N) fail("an enable fell while EN and RST_N were high");
    end

    // STIMULUS HELPERS
    // Inputs change this long after a rising edge, never on one.
    task automatic after_edge(real offset_ns);
        @(posedge CLK);
        #offset_ns;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge CLK);
        #GATE_NS;
    endtask

    task automatic power_down(string where);
        EN = 1'b0;
        #GATE_NS;
        expect_outputs(4'b0000, $sformatf("%s, one gate delay after EN fell", where));
    endtask

    task automatic stop_clock(logic level);
        if (level) @(posedge CLK);
        else @(negedge CLK);
        clock_on = 1'b0;
    endtask

    // EXPECTED SEQUENCE
    // Outputs after n rising edges from EN (or RST_N) rising, with one gain request
    // placed after edge request_edge, from gain_before to its inverse.
    function automatic logic [3:0] expected(int n, bit gain_before, int request_edge);
        int bias_edge, rf_edge, ready_edge, seen_edge, apply_edge, drop_edge, rise_edge;
        logic bias, rf, gain, ready;
        bias_edge = SYNC_STAGES + 1;
        rf_edge = bias_edge + bias_cycles;
        ready_edge = rf_edge + rf_cycles;
        seen_edge = request_edge >= NEVER ? NEVER : request_edge + SYNC_STAGES + 1;
        drop_edge = 0;
        if (seen_edge <= rf_edge) begin
            apply_edge = rf_edge;
            rise_edge = ready_edge;
        end else if (seen_edge <= ready_edge) begin
            apply_edge = seen_edge;
            rise_edge = seen_edge + gain_cycles > ready_edge ? seen_edge + gain_cycles : ready_edge;
        end else begin
            drop_edge = seen_edge;
            apply_edge = seen_edge + 1;
            rise_edge = seen_edge + 1 + gain_cycles;
        end
        bias = n >= bias_edge;
        rf = n >= rf_edge;
        gain = rf && (n >= apply_edge ? !gain_before : gain_before);
        ready = (n >= ready_edge && n < drop_edge) || n >= rise_edge;
        return {bias, rf, gain, ready};
    endfunction

    function automatic int settled_edge(int request_edge);
        int seen_edge, ready_edge;
        ready_edge = SYNC_STAGES + 1 + bias_cycles + rf_cycles;
        seen_edge = request_edge >= NEVER ? NEVER : request_edge + SYNC_STAGES + 1;
        if (seen_edge >= NEVER) return ready_edge;
        if (seen_edge <= ready_edge) return seen_edge + gain_cycles > ready_edge ? seen_edge + gain_cycles : ready_edge;
        return seen_edge + 1 + gain_cycles;
    endfunction

    // Raises EN (or RST_N), then compares every edge with the expected sequence up to
    // stop_edge. A gain request goes in after edge request_edge, and EN falls after
    // edge drop_edge.
    task automatic run_sequence(string where, bit by_reset, bit gain_before, int request_edge,
                                int drop_edge, int stop_edge, real offset_ns);
        after_edge(offset_ns);
        if (by_reset) RST_N = 1'b1;
        else EN = 1'b1;
        for (int n = 1; n <= stop_edge; n++) begin
            if (n - 1 == request_edge || n - 1 == drop_edge) begin
                if (n == 1) #((PERIOD_NS - offset_ns) / 2);
                else #(offset_ns - GATE_NS);
            end
            if (n - 1 == request_edge) GAIN_LOW = !gain_before;
            if (n - 1 == drop_edge) begin
                power_down($sformatf("%s, EN fell after edge %0d", where, drop_edge));
                break;
            end
            wait_edges(1);
            expected_at(where, n, gain_before, request_edge);
        end
    endtask

    task automatic expected_at(string where, int n, bit gain_before, int request_edge);
        expect_outputs(expected(n, gain_before, request_edge), $sformatf("%s, edge %0d", where, n));
    endtask

    // Leaves EN low for a few edges with the clock running, and GAIN_LOW at level.
    task automatic rest(logic level);
        EN = 1'b0;
        GAIN_LOW = level;
        repeat (3) begin
            wait_edges(1);
            expect_outputs(4'b0000, "EN low, clock running");
        end
    endtask

    // FIGURES
    int bias_en_edges, rf_en_edges, ready_edges, gain_ready_edges;
    realtime en_rise_time, ready_time;
    string vcd_path;

    task automatic edges_to(int which, logic level, output int count);
        int start;
        logic [3:0] now;
        start = edges;
        count = -1;
        while (edges - start < 4 * (SYNC_STAGES + bias_cycles + rf_cycles + gain_cycles) + 8) begin
            wait_edges(1);
            now = outputs();
            if (now[which] === level) begin
                count = edges - start;
                break;
            end
        end
    endtask

    task automatic finish_run();
        $display("bias_cycles = %0d", bias_cycles);
        $display("rf_cycles = %0d", rf_cycles);
        $display("gain_cycles = %0d", gain_cycles);
        $display("en_to_bias_en_cycles = %0d", bias_en_edges);
        $display("en_to_rf_en_cycles = %0d", rf_en_edges);
        $display("en_to_ready_cycles = %0d", ready_edges);
        $display("en_to_ready_us = %0.4f", (ready_time - en_rise_time) / 1000.0);
        $display("gain_to_ready_cycles = %0d", gain_ready_edges);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        int total, count;
        bias_cycles = dut.BIAS_CYCLES;
        rf_cycles = dut.RF_CYCLES;
        gain_cycles = dut.GAIN_CYCLES;
        total = SYNC_STAGES + 1 + bias_cycles + rf_cycles;
        $display("parameters: BIAS_CYCLES %0d RF_CYCLES %0d GAIN_CYCLES %0d", bias_cycles, rf_cycles, gain_cycles);
        // RESET WITH EN LOW
        wait_edges(3);
        checking = 1'b1;
        expect_outputs(4'b0000, "RST_N low");
        after_edge(9.0);
        RST_N = 1'b1;
        repeat (6) begin
            wait_edges(1);
            expect_outputs(4'b0000, "RST_N released with EN low");
        end

        // DATASHEET SEQUENCE
        // Power-up, a gain request once ready, then power-down.
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, EN, RST_N, GAIN_LOW, BIAS_EN, RF_EN, LOW_GAIN, READY);
        end
        wait_edges(3);
        after_edge(9.0);
        EN = 1'b1;
        en_rise_time = $realtime;
        edges_to(3, 1'b1, bias_en_edges);
        edges_to(2, 1'b1, count);
        rf_en_edges = bias_en_edges + count;
        edges_to(0, 1'b1, count);
        ready_edges = rf_en_edges + count;
        ready_time = last_rise;
        if (bias_en_edges != SYNC_STAGES + 1) fail($sformatf("BIAS_EN after %0d edges", bias_en_edges));
        if (rf_en_edges != SYNC_STAGES + 1 + bias_cycles) fail($sformatf("RF_EN after %0d edges", rf_en_edges));
        if (ready_edges != total) fail($sformatf("READY after %0d edges", ready_edges));
        wait_edges(4);
        after_edge(9.0);
        GAIN_LOW = 1'b1;
        edges_to(0, 1'b0, count);
        if (count != SYNC_STAGES + 1) fail($sformatf("READY fell %0d edges after the gain request", count));
        edges_to(0, 1'b1, gain_ready_edges);
        gain_ready_edges += count;
        if (gain_ready_edges != SYNC_STAGES + 2 + gain_cycles)
            fail($sformatf("READY back %0d edges after the gain request", gain_ready_edges));
        expect_outputs(4'b1111, "after the gain request");
        wait_edges(4);
        after_edge(9.0);
        power_down("datasheet sequence");
        wait_edges(6);
        if (vcd_path != "") $dumpoff;

        // POWER-UP AND POWER-DOWN, EN FALLING AFTER EVERY EDGE
        for (int drop = 0; drop <= total + 1; drop++) begin
            rest(drop % 2);
            run_sequence("power-down sweep", 1'b0, drop % 2, NEVER, drop, total + 2, 1.0 + (drop % 4) * 9.0);
        end

        // GAIN REQUEST AFTER EVERY EDGE, WHILE OFF, BIASING, SETTLING AND READY
        for (int request = 0; request <= total + 2; request++) begin
            rest(request % 2);
            run_sequence("gain sweep", 1'b0, request % 2, request, NEVER, settled_edge(request) + 3,
                         2.0 + (request % 3) * 11.0);
        end

        // EN FALLING WHILE THE GAIN SETTLES
        for (int drop = 0; drop <= SYNC_STAGES + gain_cycles + 3; drop++) begin
            rest(1'b0);
            run_sequence("gain settle drop", 1'b0, 1'b0, total + 1, total + 1 + drop, total + 2 + drop + 1, 5.0);
        end

        // EN LOW WITH CLK STOPPED
        for (int level = 0; level < 2; level++) begin
            rest(1'b0);
            run_sequence("clock stop", 1'b0, 1'b0, NEVER, NEVER, total + 1, 7.0);
            stop_clock(level);
            #(3 * PERIOD_NS);
            power_down($sformatf("clock stopped %s", level ? "high" : "low"));
            #(10_000.0);
            expect_outputs(4'b0000, "EN low, clock stopped for 10 us");
            EN = 1'b1;
            #(5_000.0);
            expect_outputs(4'b0000, "EN high, clock still stopped");
            clock_on = 1'b1;
            for (int n = 1; n <= total + 2; n++) begin
                wait_edges(1);
                expected_at("clock restarted", n, 1'b0, NEVER);
            end
        end

        // EN GLITCHES
        rest(1'b0);
        run_sequence("glitch", 1'b0, 1'b0, NEVER, NEVER, total + 1, 7.0);
        after_edge(12.0);
        EN = 1'b0;
        #2.0;
        expect_outputs(4'b0000, "during a 2 ns low glitch on EN");
        EN = 1'b1;
        for (int n = 1; n <= total + 2; n++) begin
            wait_edges(1);
            expected_at("after a low glitch", n, 1'b0, NEVER);
        end
        rest(1'b0);
        after_edge(12.0);
        EN = 1'b1;
        #2.0;
        EN = 1'b0;
        after_edge(PERIOD_NS - 2.0);
        EN = 1'b1;
        #4.0;
        EN = 1'b0;
        repeat (total + 4) begin
            wait_edges(1);
            expect_outputs(4'b0000, "after high glitches on EN");
        end

        // RST_N
        for (int drop = 0; drop <= total + 1; drop += 1 + total / 8) begin
            rest(1'b0);
            run_sequence("reset", 1'b0, 1'b0, NEVER, NEVER, drop, 4.0);
            after_edge(4.0);
            RST_N = 1'b0;
            #GATE_NS;
            expect_outputs(4'b0000, $sformatf("one gate delay after RST_N fell at edge %0d", drop));
            repeat (3) begin
                wait_edges(1);
                expect_outputs(4'b0000, "RST_N low, EN high");
            end
            run_sequence("reset release", 1'b1, 1'b0, NEVER, NEVER, total + 2, 4.0);
        end

        finish_run();
    end

endmodule
