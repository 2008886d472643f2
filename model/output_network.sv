// ============================================================================
// output_network.sv  back-termination, coil and pads to the pad voltage
// ============================================================================
// The response is the pad voltage for each step of driver current, taken
// from an ac run of the transistor driver with the channel and far end in
// place, so the channel's input impedance is part of it.

module output_network #(
    parameter int SIZE = 4096
) (
    input  logic tick,
    input  real  current,
    output real  pad
);

    response_ladder #(.SIZE(SIZE), .NAME("output_network")) ladder (.tick(tick), .sample(current), .result(pad));

endmodule
