// =============================================================================
// strongarm.sv  clocked comparator with input offset
// =============================================================================

`timescale 1ns / 1ps

module strongarm (
    input  real  inp,               // V
    input  real  inn,               // V
    input  real  vos,               // V, input-referred offset
    input  logic clk,
    output logic q
);

    initial q = 1'b0;

    always @(posedge clk)
        q <= (inp - inn + vos) > 0.0;

endmodule
