// =============================================================================
// bias.sv  bias cell's ready flag against its reference current
// =============================================================================

`timescale 1ns / 1ps

module bias #(
    parameter real THRESHOLD_RISE = 52.0e-6,   // A, typical corner of the bias bench
    parameter real THRESHOLD_FALL = 44.3e-6,   // A
    parameter real DELAY          = 97.0       // ns, reference arrival to ready
) (
    input  real  iref,                          // A
    output logic ready
);

    localparam real STEP = 4.0;                 // ns

    // The filter is modelled as a hold time: ready changes only once the
    // reference has stood on the other side of its threshold for DELAY.
    real held = 0.0;

    initial ready = 1'b0;

    always #(STEP) begin
        if ((ready ? iref >= THRESHOLD_FALL : iref >= THRESHOLD_RISE) != ready) begin
            held += STEP;
            if (held >= DELAY) begin
                ready = !ready;
                held  = 0.0;
            end
        end else begin
            held = 0.0;
        end
    end

endmodule
