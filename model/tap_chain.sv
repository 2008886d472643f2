// ============================================================================
// tap_chain.sv  pre, main and post streams one UI apart
// ============================================================================

module tap_chain (
    input  logic tick,
    input  logic symbol_strobe,
    input  logic data,
    output logic pre,
    output logic main,
    output logic post
);

    logic main_state = 1'b0;
    logic post_state = 1'b0;

    always @(posedge tick) begin
        if (symbol_strobe) begin
            main_state <= data;
            post_state <= main_state;
        end
    end

    assign pre  = data;
    assign main = main_state;
    assign post = post_state;

endmodule
