// Sequencer reset test
`timescale 1ns / 10ps

module fulrest_seq_reset_tb;

    localparam real PERIOD = 50.0;

    logic CLK;
    logic EN;
    wire  PD_N, RST, FAST, READY;

    bit   reset_seen = 0;
    int   samples = 0;
    int   unknown = 0;

    fulrest_seq dut (
        .CLK   (CLK),
        .EN    (EN),
        .PD_N  (PD_N),
        .RST   (RST),
        .FAST  (FAST),
        .READY (READY)
    );

    // Sample the outputs every nanosecond once EN has been low
    // Samples fall a quarter nanosecond after the input edges, so no sample races
    // an edge. Icarus 13 returns 1 from $isunknown on a concatenation of known
    // wires, so the reduction XOR is used instead.
    initial #0.25 forever #1 begin
        if (EN === 1'b0) reset_seen = 1;
        if (reset_seen) begin
            samples++;
            if ((^{PD_N, RST, FAST, READY}) === 1'bx) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output at %0.1f ns: CLK %b EN %b PD_N %b RST %b FAST %b READY %b",
                             $realtime, CLK, EN, PD_N, RST, FAST, READY);
            end
        end
    end

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    endtask

    initial begin
        // Power up with both inputs unknown
        $display("reset test: power-up with CLK and EN unknown");
        #(2 * PERIOD);

        // Take CLK through each state with EN low
        $display("reset test: EN low, CLK through x, z, 0 and 1");
        EN = 1'b0;
        #(PERIOD);
        CLK = 1'bz;
        #(PERIOD);
        CLK = 1'b0;
        #(PERIOD);
        CLK = 1'b1;
        #(PERIOD);
        CLK = 1'bx;
        #(PERIOD);
        CLK = 1'b0;
        clock(10);

        // Raise EN with CLK high and with CLK low
        $display("reset test: EN high with CLK high, then a whole wake-up");
        CLK = 1'b1;
        #(PERIOD / 4) EN = 1'b1;
        #(PERIOD / 4) CLK = 1'b0;
        clock(50);

        // Drop EN with CLK high, then with CLK low
        $display("reset test: EN low with CLK high and with CLK low");
        CLK = 1'b1;
        #(PERIOD / 4) EN = 1'b0;
        #(PERIOD / 4) CLK = 1'b0;
        clock(4);
        EN = 1'b1;
        clock(20);
        #(PERIOD / 4) EN = 1'b0;
        clock(4);

        // Hold EN high with CLK stopped at each level
        $display("reset test: EN high with CLK stopped low, then high");
        EN = 1'b1;
        #(20 * PERIOD);
        CLK = 1'b1;
        #(20 * PERIOD);
        CLK = 1'b0;
        clock(50);

        $display("samples %0d", samples);
        $display("unknown_after_reset %0d", unknown);
        $finish;
    end

endmodule
