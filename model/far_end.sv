// ============================================================================
// far_end.sv  far pads and 50 ohm termination to VTT
// ============================================================================
// The termination and far pads load the channel and are inside its response,
// so here they only place the differential voltage around VTT.

module far_end (
    input  real vtt,
    input  real far,
    output real far_p,
    output real far_n
);

    assign far_p = vtt + far / 2.0;
    assign far_n = vtt - far / 2.0;

endmodule
