// =============================================================================
// replica.sv  replica slice, ladder and comparator input exchange
// =============================================================================

`timescale 1ns / 1ps

module replica (
    input  logic m,                 // MSB pair steers to out_p when high
    input  logic l,                 // LSB pair steers to out_p when high
    input  logic swap,
    input  real  vcc,               // V
    input  real  i_msb,             // A
    input  real  i_lsb,             // A
    input  real  r_msb,             // ohm, load of out_p
    input  real  r_lsb,             // ohm, load of out_n
    input  real  ratio,             // ladder tap from VCC toward out_p
    output real  inp,               // V, comparator inputs
    output real  inn
);

    real out_p;
    real out_n;
    real v_mid;
    real v_lsb;

    // With m high and l low, v_lsb = vcc - r_lsb i_lsb and
    // v_mid = vcc - ratio r_msb i_msb.
    assign out_p = vcc - r_msb * (m * i_msb + l * i_lsb);
    assign out_n = vcc - r_lsb * ((1 - m) * i_msb + (1 - l) * i_lsb);
    assign v_mid = vcc - ratio * (vcc - out_p);
    assign v_lsb = out_n;

    assign inp = swap ? v_mid : v_lsb;
    assign inn = swap ? v_lsb : v_mid;

endmodule
