// Fulrest wake-up sequencer

module fulrest_seq (
    input  logic CLK,
    input  logic EN,
    output logic PD_N,
    output logic RST,
    output logic FAST,
    output logic READY
);

    // Event edges, counted in clock edges after EN rises
    localparam int unsigned FAST_EDGE  = 24;
    localparam int unsigned RST_EDGE   = 26;
    localparam int unsigned READY_EDGE = 36;

    // Two edges in the synchroniser and one in the output register
    localparam int unsigned LATENCY = 3;

    logic       enabled_clk;
    logic       gated_clk;
    logic       sync_first;
    logic       sync_second;
    logic [5:0] count;

    assign PD_N = EN;

    // Block CLK ahead of the clock gate
    // The clock inverters inside sg13g2_lgcp_1 draw about 0.6 uA at 20 MHz and
    // ff 85 C, so CLK is stopped at this AND gate while EN is low.
    sg13g2_and2_1 clock_block (
        .X (enabled_clk),
        .A (CLK),
        .B (EN)
    );

    // Gate the clock until READY
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (enabled_clk),
        .GATE (EN & ~READY)
    );

    // Synchronise the release of the reset
    // EN releases every flop at once, so only sync_first can see a recovery
    // violation or a clipped first edge. Every other flop holds its reset value
    // until sync_second rises.
    always_ff @(posedge gated_clk or negedge EN)
        if (!EN) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end

    // Count edges after the synchroniser
    always_ff @(posedge gated_clk or negedge EN)
        if (!EN)
            count <= '0;
        else if (sync_second)
            count <= count + 6'd1;

    // Register the outputs
    always_ff @(posedge gated_clk or negedge EN)
        if (!EN) begin
            FAST  <= 1'b1;
            RST   <= 1'b1;
            READY <= 1'b0;
        end else begin
            FAST  <= count < 6'(FAST_EDGE - LATENCY);
            RST   <= count < 6'(RST_EDGE - LATENCY);
            READY <= count >= 6'(READY_EDGE - LATENCY);
        end

endmodule
