// ============================================================================
// final_mux.sv  half-rate selector output, delay and edge
// ============================================================================
// The output crosses zero the clock-to-output delay after the symbol
// boundary and settles through two equal poles.

module final_mux (
    input  logic tick,
    input  logic data,
    input  int   delay_steps,
    input  real  swing,
    input  real  pole_step,
    output real  out
);

    localparam int DEPTH = 64;

    logic [DEPTH-1:0] history = '0;
    real first = 0.0;
    real second = 0.0;
    real target;

    always @(posedge tick) begin
        history = {history[DEPTH-2:0], data};
        target  = history[delay_steps] ? swing / 2.0 : -swing / 2.0;
        first  <= first + pole_step * (target - first);
        second <= second + pole_step * (first - second);
    end

    assign out = second;

endmodule
