// ============================================================================
// driver_slice.sv  MSB and LSB current pairs, output pole
// ============================================================================
// The slice adds its current to the one arriving on current_in, so a chain
// of slices forms the driver node's sum without a delay between them.

module driver_slice (
    input  logic tick,
    input  real  msb,
    input  real  lsb,
    input  real  msb_current,
    input  real  lsb_current,
    input  real  knee,
    input  real  pole_step,
    input  real  current_in,
    output real  current_out
);

    real target;
    real state = 0.0;

    always @(posedge tick) begin
        target = 0.5 * (msb_current * $tanh(msb / knee) + lsb_current * $tanh(lsb / knee));
        state <= state + pole_step * (target - state);
    end

    assign current_out = current_in + state;

endmodule
