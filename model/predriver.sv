// ============================================================================
// predriver.sv  tap and sign selector, levels and edge
// ============================================================================

module predriver (
    input  logic       tick,
    input  real        pre,
    input  real        main,
    input  real        post,
    input  logic [1:0] tap,
    input  logic       minus,
    input  real        amplitude,
    input  real        knee,
    input  real        pole_step,
    output real        out
);

    real selected;
    real target;
    real state = 0.0;

    always @(posedge tick) begin
        case (tap)
            2'd0:    selected = pre;
            2'd1:    selected = main;
            default: selected = post;
        endcase
        target = amplitude * $tanh(selected / knee);
        if (minus)
            target = -target;
        state <= state + pole_step * (target - state);
    end

    assign out = state;

endmodule
