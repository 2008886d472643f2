// ============================================================================
// tap_chain.sv  pre, main, post and post2 streams one UI apart
// ============================================================================

module tap_chain (
    input  logic tick,
    input  logic symbol_strobe,
    input  logic data,
    output logic pre,
    output logic main,
    output logic post,
    output logic post2
);

    logic main_state  = 1'b0;
    logic post_state  = 1'b0;
    logic post2_state = 1'b0;

    always @(posedge tick) begin
        if (symbol_strobe) begin
            main_state  <= data;
            post_state  <= main_state;
            post2_state <= post_state;
        end
    end

    assign pre   = data;
    assign main  = main_state;
    assign post  = post_state;
    assign post2 = post2_state;

endmodule
