// ============================================================================
// predriver.sv  eight-pair tap and sign selector, levels and edge
// ============================================================================
// Enable k = 2 tap + sign steers the pair of tap k / 2 (pre, main, post,
// post2), sign 1 for minus. The pairs share the load, so every enabled pair
// adds its own tanh term and a predriver with no enable sits at zero.

module predriver (
    input  logic       tick,
    input  real        pre,
    input  real        main,
    input  real        post,
    input  real        post2,
    input  logic [7:0] enable,
    input  real        amplitude,
    input  real        knee,
    input  real        pole_step,
    output real        out
);

    real selected;
    real target;
    real state = 0.0;

    always @(posedge tick) begin
        target = 0.0;
        for (int k = 0; k < 8; k++) begin
            case (k / 2)
                0:       selected = pre;
                1:       selected = main;
                2:       selected = post;
                default: selected = post2;
            endcase
            if (enable[k])
                target += (k % 2 == 1 ? -1.0 : 1.0) * amplitude * $tanh(selected / knee);
        end
        state <= state + pole_step * (target - state);
    end

    assign out = state;

endmodule
