// =============================================================================
// gearbox.sv  256 b at 125 MHz to 128 b at 250 MHz
// =============================================================================

`timescale 1ns / 1ps

module gearbox (
    input  logic         clk125,
    input  logic         reset125,
    input  logic         clk250,
    input  logic         reset250,
    input  logic [255:0] symbols,
    output logic [127:0] lines,
    output logic         aligned
);

    // -------------------------------------------------------------------------
    // Line order
    // -------------------------------------------------------------------------

    // Symbol k of a half word holds its MSB at bit 2k+1 and its LSB at bit 2k.
    // Line j < 8 takes the MSB of symbol j + 8i, line 8 + j its LSB, and line
    // j leaves on bits 8j to 8j + 7, earliest at bit 8j.
    function automatic logic [127:0] arrange(input logic [127:0] half);
        logic [127:0] result;
        for (int j = 0; j < 8; j++)
            for (int i = 0; i < 8; i++) begin
                result[8 * j + i]       = half[2 * (j + 8 * i) + 1];
                result[8 * (j + 8) + i] = half[2 * (j + 8 * i)];
            end
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // 125 MHz side
    // -------------------------------------------------------------------------

    logic [255:0] word;
    logic         word_toggle;

    always_ff @(posedge clk125 or posedge reset125)
        if (reset125) begin
            word        <= '0;
            word_toggle <= 1'b0;
        end else begin
            word        <= symbols;
            word_toggle <= ~word_toggle;
        end

    // -------------------------------------------------------------------------
    // 250 MHz side
    // -------------------------------------------------------------------------

    // clk250 rises with each clk125 edge. The toggle and word are read at the
    // clk250 edge that falls midway through their clk125 period, with 4 ns of
    // setup. At the coincident edge the toggle is launched and sampled by the
    // same clock edge, a zero-cycle hold path, and the word is not read.
    logic         toggle_seen;
    logic [127:0] second_half;

    always_ff @(posedge clk250 or posedge reset250)
        if (reset250) begin
            toggle_seen <= 1'b0;
            second_half <= '0;
            lines       <= '0;
            aligned     <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            if (word_toggle != toggle_seen) begin
                lines       <= arrange(word[127:0]);
                second_half <= word[255:128];
                aligned     <= 1'b1;
            end else begin
                lines       <= arrange(second_half);
            end
        end

endmodule
