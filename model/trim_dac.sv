// =============================================================================
// trim_dac.sv  LSB tail current against the trim code
// =============================================================================

`timescale 1ns / 1ps

module trim_dac (
    input  logic [5:0] code,
    input  real        i_fixed,     // A, current at code 0
    input  real        i_bit0,      // A, weight of each code bit
    input  real        i_bit1,
    input  real        i_bit2,
    input  real        i_bit3,
    input  real        i_bit4,
    input  real        i_bit5,
    output real        i_lsb        // A
);

    assign i_lsb = i_fixed
                 + code[0] * i_bit0
                 + code[1] * i_bit1
                 + code[2] * i_bit2
                 + code[3] * i_bit3
                 + code[4] * i_bit4
                 + code[5] * i_bit5;

endmodule
