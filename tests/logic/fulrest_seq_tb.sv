// Sequencer testbench
`timescale 1ns / 10ps

module fulrest_seq_tb;

    // Wake-up timing, in rising edges of CLK after EN rises
    localparam int FAST_FALL   = 24;
    localparam int RST_FALL    = 26;
    localparam int READY_RISE  = 36;
    localparam real PERIOD     = 50.0;
    localparam int WATCH_EDGES = 60;

    logic CLK = 1'b0;
    logic EN;
    logic clock_running = 1'b1;
    wire  PD_N, RST, FAST, READY;

    int checks = 0;
    int failures = 0;
    int gated_edges = 0;
    int pd_events = 0, fast_events = 0, rst_events = 0, ready_events = 0;

    fulrest_seq dut (
        .CLK   (CLK),
        .EN    (EN),
        .PD_N  (PD_N),
        .RST   (RST),
        .FAST  (FAST),
        .READY (READY)
    );

    always #(PERIOD / 2) if (clock_running) CLK = ~CLK;

    // Count edges of the gated clock inside the sequencer
    always @(posedge dut.gated_clk) gated_edges++;

    // Count every change of the outputs, glitches included
    always @(PD_N) pd_events++;
    always @(FAST) fast_events++;
    always @(RST) rst_events++;
    always @(READY) ready_events++;

    function automatic int output_events();
        return pd_events + fast_events + rst_events + ready_events;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (pass)
            $display("pass: %s", what);
        else begin
            failures++;
            $display("FAIL: %s (at %0.1f ns)", what, $realtime);
        end
    endtask

    task automatic check_power_down(input string when);
        check(PD_N === 1'b0 && FAST === 1'b1 && RST === 1'b1 && READY === 1'b0,
              $sformatf("%s: PD_N %b FAST %b RST %b READY %b, expected 0 1 1 0", when, PD_N, FAST, RST, READY));
    endtask

    // Move to the middle of the low phase of CLK
    task automatic to_low_phase();
        @(negedge CLK);
        #(PERIOD / 4);
    endtask

    // Watch the outputs for WATCH_EDGES edges of CLK after EN rises
    task automatic watch_wakeup(input string name);
        int pd_start, fast_start, rst_start, ready_start;
        int fast_edge, rst_edge, ready_edge, events_at_ready, gated_at_ready;

        // Let PD_N follow EN before counting
        #1;
        pd_start = pd_events;
        fast_start = fast_events;
        rst_start = rst_events;
        ready_start = ready_events;
        fast_edge = 0;
        rst_edge = 0;
        ready_edge = 0;
        events_at_ready = output_events();
        gated_at_ready = gated_edges;

        // Note the first edge after which each output has moved
        for (int edge_index = 1; edge_index <= WATCH_EDGES; edge_index++) begin
            @(posedge CLK);
            #(PERIOD / 10);
            if (fast_edge == 0 && fast_events != fast_start) fast_edge = edge_index;
            if (rst_edge == 0 && rst_events != rst_start) rst_edge = edge_index;
            if (ready_edge == 0 && ready_events != ready_start) begin
                ready_edge = edge_index;
                events_at_ready = output_events();
                gated_at_ready = gated_edges;
            end
        end

        check(pd_events == pd_start && PD_N === 1'b1, $sformatf("%s: PD_N stays high while EN is high", name));
        check(fast_events - fast_start == 1 && fast_edge == FAST_FALL && FAST === 1'b0,
              $sformatf("%s: FAST falls once, at edge %0d (seen %0d changes, first at edge %0d)",
                        name, FAST_FALL, fast_events - fast_start, fast_edge));
        check(rst_events - rst_start == 1 && rst_edge == RST_FALL && RST === 1'b0,
              $sformatf("%s: RST falls once, at edge %0d (seen %0d changes, first at edge %0d)",
                        name, RST_FALL, rst_events - rst_start, rst_edge));
        check(ready_events - ready_start == 1 && ready_edge == READY_RISE && READY === 1'b1,
              $sformatf("%s: READY rises once, at edge %0d (seen %0d changes, first at edge %0d)",
                        name, READY_RISE, ready_events - ready_start, ready_edge));
        check(ready_edge != 0 && output_events() == events_at_ready,
              $sformatf("%s: no output change after READY", name));
        check(ready_edge != 0 && gated_edges == gated_at_ready,
              $sformatf("%s: no gated clock edge after READY (seen %0d)", name, gated_edges - gated_at_ready));
    endtask

    // Hold EN low and count gated clock edges
    task automatic hold_power_down(input int edges, input string name);
        int gated_before;
        gated_before = gated_edges;
        repeat (edges) @(posedge CLK);
        #(PERIOD / 10);
        check_power_down(name);
        check(gated_edges == gated_before,
              $sformatf("%s: no gated clock edge while EN is low (seen %0d)", name, gated_edges - gated_before));
    endtask

    // Raise EN in the low phase and watch a whole wake-up
    task automatic wake_up(input string name);
        int gated_before;
        to_low_phase();
        EN = 1'b1;
        gated_before = gated_edges;
        watch_wakeup(name);
        check(gated_edges - gated_before == READY_RISE,
              $sformatf("%s: %0d gated clock edges up to READY (seen %0d)", name, READY_RISE, gated_edges - gated_before));
    endtask

    // Drop EN for less than a clock cycle
    task automatic short_pulse(input real low_ns, input real offset_ns, input string name);
        int gated_before;
        gated_before = gated_edges;
        #(offset_ns);
        EN = 1'b0;
        #(low_ns / 2);
        check_power_down($sformatf("%s: during the %0.0f ns pulse", name, low_ns));
        #(low_ns / 2);
        EN = 1'b1;
        check(gated_edges == gated_before,
              $sformatf("%s: no gated clock edge during the pulse (seen %0d)", name, gated_edges - gated_before));
        check(FAST === 1'b1 && RST === 1'b1 && READY === 1'b0,
              $sformatf("%s: FAST %b RST %b READY %b after the pulse, expected 1 1 0", name, FAST, RST, READY));
    endtask

    initial begin
        $display("fulrest_seq_tb: clock period %0.1f ns", PERIOD);

        // Power up with EN unknown, then low
        // The reset is modelled on the falling edge of EN, so EN must move to 0
        // for the flops to leave x. The mapped flops reset on the level.
        #1 EN = 1'b0;

        // Hold power-down with CLK running
        #(10 * PERIOD);
        $display("fulrest_seq_tb: power-down with CLK running");
        hold_power_down(20, "power-down");

        // Wake up
        $display("fulrest_seq_tb: first wake-up");
        wake_up("first wake-up");

        // Power down after READY
        to_low_phase();
        EN = 1'b0;
        #1;
        check_power_down("EN low after READY, at once");
        hold_power_down(10, "power-down after READY");

        // Pulse EN in the low phase, after FAST fell and before READY
        $display("fulrest_seq_tb: 20 ns pulse of EN before READY");
        to_low_phase();
        EN = 1'b1;
        repeat (30) @(posedge CLK);
        check(FAST === 1'b0 && READY === 1'b0, "partial wake-up: FAST low and READY low at edge 30");
        @(negedge CLK);
        short_pulse(20.0, 2.0, "pulse before READY");
        watch_wakeup("restart after a pulse before READY");

        // Pulse EN across a rising edge of CLK, after READY
        $display("fulrest_seq_tb: 35 ns pulse of EN across an edge of CLK");
        @(negedge CLK);
        short_pulse(35.0, PERIOD / 2 - 5.0, "pulse across an edge after READY");
        watch_wakeup("restart after a pulse across an edge");

        // Stop CLK while EN is high
        $display("fulrest_seq_tb: wake-up without CLK");
        to_low_phase();
        EN = 1'b0;
        #(2 * PERIOD);
        clock_running = 1'b0;
        CLK = 1'b0;
        EN = 1'b1;
        #(60 * PERIOD);
        check(FAST === 1'b1 && RST === 1'b1 && READY === 1'b0 && PD_N === 1'b1,
              "no CLK: FAST and RST stay high, READY low, PD_N high");
        clock_running = 1'b1;
        watch_wakeup("wake-up once CLK runs");

        // Stop CLK after READY
        to_low_phase();
        clock_running = 1'b0;
        CLK = 1'b0;
        #(40 * PERIOD);
        check(FAST === 1'b0 && RST === 1'b0 && READY === 1'b1, "CLK stopped after READY: outputs hold");

        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
