// Fulrest channel model

`include "constants.vams"
`include "disciplines.vams"

// one ladder unit: resistance with its thermal noise, capacitance split between its ends
`define UNIT(k, r, c) \
    I(line[k], line[k + 1]) <+ V(line[k], line[k + 1]) / (r); \
    I(line[k], line[k + 1]) <+ white_noise(4 * `P_K * $temperature / (r), "ladder"); \
    I(line[k], VSS) <+ 0.5 * (c) * ddt(V(line[k], VSS)); \
    I(line[k + 1], VSS) <+ 0.5 * (c) * ddt(V(line[k + 1], VSS));

// a bypass gate across line[a] to line[b], conducting while its bit is low, its capacitance split between its ends
`define GATE(a, b, bit, r, c) \
    I(line[a], line[b]) <+ V(line[a], line[b]) * ((bit) ? gate_off : 1 / (r)); \
    I(line[a], VSS) <+ 0.5 * (c) * ddt(V(line[a], VSS)); \
    I(line[b], VSS) <+ 0.5 * (c) * ddt(V(line[b], VSS));

module fulrest_channel(IN, OUT, TEST, RST, VSS);
    inout IN, OUT, TEST, RST, VSS;
    electrical IN, OUT, TEST, RST, VSS;

    // line[0] is IN, line[79] is OUT
    electrical [0:79] line;
    electrical sense, pole;

    // code
    parameter integer code_range = 1 from [0:3];
    parameter integer code_trim = 8 from [0:15];

    // ladder units and their sections' deviations, sections numbered from IN
    parameter real r_unit = 266e3 from (0:inf);
    parameter real c_unit = 8e-15 from [0:inf);
    parameter real dr1 = 0, dr2 = 0, dr3 = 0, dr4 = 0, dr5 = 0, dr6 = 0;
    parameter real dr7 = 0, dr8 = 0, dr9 = 0, dr10 = 0, dr11 = 0;
    parameter real dc1 = 0, dc2 = 0, dc3 = 0, dc4 = 0, dc5 = 0, dc6 = 0;
    parameter real dc7 = 0, dc8 = 0, dc9 = 0, dc10 = 0, dc11 = 0;

    // bypass gates, on-resistance and capacitance of one gate of each group
    parameter real r_range1 = 3e3 from (0:inf);
    parameter real r_range0 = 3e3 from (0:inf);
    parameter real r_trim3 = 3e3 from (0:inf);
    parameter real r_trim2 = 3e3 from (0:inf);
    parameter real r_trim1 = 3e3 from (0:inf);
    parameter real r_trim0 = 3e3 from (0:inf);
    // an off gate, 1 POhm against the line's tens of MOhm
    parameter real gate_off = 1e-15 from [0:inf);
    parameter real c_range1 = 0 from [0:inf);
    parameter real c_range0 = 0 from [0:inf);
    parameter real c_trim = 0 from [0:inf);

    // capacitors and reset switch
    parameter real cf = 1e-12 from (0:inf);
    parameter real cinj = 20e-15 from [0:inf);
    parameter real r_reset = 50e3 from (0:inf);
    // RST is a logic level, so the switch turns on about halfway up the supply within 0.1 V
    parameter real reset_threshold = 0.6;
    parameter real reset_slope = 0.02 from (0:inf);

    // amplifier
    parameter real a0 = 1e4 from (1:inf);
    parameter real gbw = 30e6 from (0:inf);
    parameter real vref = 0.25;
    parameter real offset = 0;
    parameter real out_low = 0.05;
    parameter real out_high = 1.1;
    // rounds the output limits over 1 mV, so Newton steps stay smooth at the rails
    parameter real clip_softness = 1e-3 from (0:inf);
    // with the 2 pF load a pole near 800 MHz, far above the loop's crossover of a few MHz
    parameter real r_out = 100 from (0:inf);
    // scale of the transconductance only: the pole stays at gbw / a0 for any value
    parameter real c_pole = 1e-12 from (0:inf);
    // stiff against a transconductance of about 0.2 mS, so the limits hold within microvolts
    parameter real g_clamp = 1 from (0:inf);
    parameter real c_in = 1e-12 from [0:inf);
    parameter real en_white = 5e-9 from [0:inf);
    parameter real en_flicker = 0 from [0:inf);

    // detector leakage, leaving IN
    parameter real i_leak = 100e-12 from [0:inf);

    genvar k;
    integer range0, range1, trim0, trim1, trim2, trim3;
    real gm;

    analog function real softplus;
        input x, s;
        real x, s;
        softplus = (x / s > 40) ? x : s * ln(1 + exp(x / s));
    endfunction

    analog begin
        range0 = code_range % 2;
        range1 = (code_range / 2) % 2;
        trim0 = code_trim % 2;
        trim1 = (code_trim / 2) % 2;
        trim2 = (code_trim / 4) % 2;
        trim3 = (code_trim / 8) % 2;

        // ends of the ladder
        V(IN, line[0]) <+ 0;
        V(line[79], OUT) <+ 0;

        // RANGE1 sections, 8 units each
        for (k = 0; k < 8; k = k + 1) begin `UNIT(k, r_unit * (1 + dr1), c_unit * (1 + dc1)) end
        for (k = 8; k < 16; k = k + 1) begin `UNIT(k, r_unit * (1 + dr2), c_unit * (1 + dc2)) end
        for (k = 16; k < 24; k = k + 1) begin `UNIT(k, r_unit * (1 + dr3), c_unit * (1 + dc3)) end
        for (k = 24; k < 32; k = k + 1) begin `UNIT(k, r_unit * (1 + dr4), c_unit * (1 + dc4)) end
        `GATE(0, 8, range1, r_range1, c_range1)
        `GATE(8, 16, range1, r_range1, c_range1)
        `GATE(16, 24, range1, r_range1, c_range1)
        `GATE(24, 32, range1, r_range1, c_range1)

        // RANGE0 sections, 8 units each
        for (k = 32; k < 40; k = k + 1) begin `UNIT(k, r_unit * (1 + dr5), c_unit * (1 + dc5)) end
        for (k = 40; k < 48; k = k + 1) begin `UNIT(k, r_unit * (1 + dr6), c_unit * (1 + dc6)) end
        `GATE(32, 40, range0, r_range0, c_range0)
        `GATE(40, 48, range0, r_range0, c_range0)

        // TRIM sections of 8, 4, 2 and 1 units
        for (k = 48; k < 56; k = k + 1) begin `UNIT(k, r_unit * (1 + dr7), c_unit * (1 + dc7)) end
        for (k = 56; k < 60; k = k + 1) begin `UNIT(k, r_unit * (1 + dr8), c_unit * (1 + dc8)) end
        for (k = 60; k < 62; k = k + 1) begin `UNIT(k, r_unit * (1 + dr9), c_unit * (1 + dc9)) end
        `UNIT(62, r_unit * (1 + dr10), c_unit * (1 + dc10))
        `GATE(48, 56, trim3, r_trim3, c_trim)
        `GATE(56, 60, trim2, r_trim2, c_trim)
        `GATE(60, 62, trim1, r_trim1, c_trim)
        `GATE(62, 63, trim0, r_trim0, c_trim)

        // fixed units at the OUT end
        for (k = 63; k < 79; k = k + 1) begin `UNIT(k, r_unit * (1 + dr11), c_unit * (1 + dc11)) end

        // feedback and test capacitors
        I(IN, OUT) <+ cf * ddt(V(IN, OUT));
        I(IN, TEST) <+ cinj * ddt(V(IN, TEST));

        // reset switch, a conductance that RST turns on
        I(IN, OUT) <+ V(IN, OUT) / r_reset / (1 + exp(-(V(RST, VSS) - reset_threshold) / reset_slope));

        // amplifier input: capacitance and noise voltage
        I(IN, VSS) <+ c_in * ddt(V(IN, VSS));
        V(sense, IN) <+ white_noise(en_white * en_white, "amplifier") + flicker_noise(en_flicker * en_flicker, 1, "amplifier flicker");

        // amplifier: transconductance into one pole at gbw / a0, output held within its range
        gm = 2 * `M_PI * gbw * c_pole;
        I(pole, VSS) <+ -gm * (vref + offset - V(sense, VSS)) + (V(pole, VSS) - vref) * gm / a0 + c_pole * ddt(V(pole, VSS));
        I(pole, VSS) <+ g_clamp * (softplus(V(pole, VSS) - out_high, clip_softness) - softplus(out_low - V(pole, VSS), clip_softness));
        I(OUT, VSS) <+ (V(OUT, VSS) - V(pole, VSS)) / r_out;

        // detector leakage with its shot noise
        I(IN, VSS) <+ i_leak + white_noise(2 * `P_Q * i_leak, "leakage");
    end
endmodule
