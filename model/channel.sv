// ============================================================================
// channel.sv  package and trace from pad to far end
// ============================================================================
// The response is the far-end differential voltage for each step of pad
// voltage, with the far pads and the 50 ohm termination loading the line.
// Its flight time is a whole number of steps ahead of the first tap.

module channel #(
    parameter int SIZE = 4096
) (
    input  logic tick,
    input  real  pad,
    output real  far
);

    response_ladder #(.SIZE(SIZE), .NAME("channel")) ladder (.tick(tick), .sample(pad), .result(far));

endmodule
