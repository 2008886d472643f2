// ============================================================================
// ecl_front.sv  lines and ECL stages as a retimed latency
// ============================================================================
// Every stage from the lines to the tap latches is retimed, so only its
// latency in UI reaches the output. The analog delays sit inside the
// retiming windows that the branch and lane benches hold.

module ecl_front #(
    parameter int LATENCY = 8
) (
    input  logic tick,
    input  logic symbol_strobe,
    input  logic msb_in,
    input  logic lsb_in,
    output logic msb_out,
    output logic lsb_out
);

    logic [LATENCY-1:0] msb_line = '0;
    logic [LATENCY-1:0] lsb_line = '0;

    always @(posedge tick) begin
        if (symbol_strobe) begin
            msb_line <= {msb_line[LATENCY-2:0], msb_in};
            lsb_line <= {lsb_line[LATENCY-2:0], lsb_in};
        end
    end

    assign msb_out = msb_line[LATENCY-1];
    assign lsb_out = lsb_line[LATENCY-1];

endmodule
