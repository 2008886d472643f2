// =============================================================================
// sequencer.sv  bring-up steps with time-outs
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        reset,

    // step conditions
    input  logic        gearbox_aligned,
    input  logic        bias_ready,
    input  logic        trim_done,
    input  logic        trim_failed,
    input  logic [5:0]  trim_found,
    input  logic [7:0]  settle_cycles,
    input  logic [15:0] prbs_words,
    input  logic [15:0] words_compared,
    input  logic        prbs_error,
    input  logic        mission_prbs,
    input  logic [15:0] timeout [5],

    // step outputs
    output logic [2:0]  state,
    output logic        trim_run,
    output logic        taps_on,
    output logic        prbs_run,
    output logic        trim_write,

    // status and cycle records
    output logic [9:0]  status_set,
    output logic        cycles_write,
    output logic [2:0]  cycles_step,
    output logic [15:0] cycles_used
);

    // -------------------------------------------------------------------------
    // States and status bits
    // -------------------------------------------------------------------------

    localparam logic [2:0] RESET      = 3'd0;
    localparam logic [2:0] BIAS_WAIT  = 3'd1;
    localparam logic [2:0] TRIM       = 3'd2;
    localparam logic [2:0] TAP_LOAD   = 3'd3;
    localparam logic [2:0] PRBS_CHECK = 3'd4;
    localparam logic [2:0] MISSION    = 3'd5;
    localparam logic [2:0] FAILED     = 3'd7;

    localparam int MISSION_BIT    = 0;
    localparam int FAILED_BIT     = 1;
    localparam int TRIM_RANGE_BIT = 2;
    localparam int TRIM_END_BIT   = 3;
    localparam int PRBS_BIT       = 4;
    localparam int TIMEOUT_BIT    = 5;      // 5 to 9, one a step

    localparam logic [5:0] CODE_TOP = 6'd63;

    // -------------------------------------------------------------------------
    // Step completion
    // -------------------------------------------------------------------------

    logic [15:0] step_cycles;
    logic        step_done;
    logic        step_failed;
    logic [9:0]  failure;

    // Bias ready is an analog flag, so it is synchronised first. The gearbox's
    // aligned flag comes from the related 250 MHz domain and is a static level.
    logic [1:0] bias_sync;
    logic [1:0] aligned_sync;
    logic       bias_settled;
    logic       lines_aligned;

    assign bias_settled  = bias_sync[1];
    assign lines_aligned = aligned_sync[1];

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            bias_sync    <= '0;
            aligned_sync <= '0;
        end else begin
            bias_sync    <= {bias_sync[0], bias_ready};
            aligned_sync <= {aligned_sync[0], gearbox_aligned};
        end

    always_comb begin
        step_done   = 1'b0;
        step_failed = 1'b0;
        failure     = '0;
        case (state)
            RESET:      step_done = lines_aligned;
            BIAS_WAIT:  step_done = bias_settled;
            TRIM:
                if (trim_failed) begin
                    step_failed                 = 1'b1;
                    failure[TRIM_RANGE_BIT]     = 1'b1;
                end else if (trim_done && (trim_found == 0 || trim_found == CODE_TOP)) begin
                    step_failed                 = 1'b1;
                    failure[TRIM_END_BIT]       = 1'b1;
                end else begin
                    step_done = trim_done;
                end
            TAP_LOAD:   step_done = step_cycles >= 16'(settle_cycles);
            PRBS_CHECK:
                if (prbs_error) begin
                    step_failed                 = 1'b1;
                    failure[PRBS_BIT]           = 1'b1;
                end else begin
                    step_done = words_compared >= prbs_words;
                end
            default: ;
        endcase

        // a step fails once its count reaches its time-out
        if (state <= PRBS_CHECK && !step_failed && step_cycles >= timeout[state]) begin
            step_done                        = 1'b0;
            step_failed                      = 1'b1;
            failure[TIMEOUT_BIT + int'(state)] = 1'b1;
        end
        if (step_failed)
            failure[FAILED_BIT] = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            state        <= RESET;
            step_cycles  <= '0;
            trim_write   <= 1'b0;
            status_set   <= '0;
            cycles_write <= 1'b0;
            cycles_step  <= '0;
            cycles_used  <= '0;
        end else begin
            trim_write   <= 1'b0;
            status_set   <= '0;
            cycles_write <= 1'b0;

            if (step_done || step_failed) begin
                cycles_write <= 1'b1;
                cycles_step  <= state;
                cycles_used  <= step_cycles;
                step_cycles  <= '0;
            end else if (step_cycles != 16'hFFFF) begin
                step_cycles  <= step_cycles + 16'd1;
            end

            if (step_failed) begin
                state      <= FAILED;
                status_set <= failure;
            end else if (step_done) begin
                state <= state + 3'd1;
                if (state == TRIM)
                    trim_write <= 1'b1;
                if (state == PRBS_CHECK)
                    status_set[MISSION_BIT] <= 1'b1;
            end
        end

    // -------------------------------------------------------------------------
    // Step outputs
    // -------------------------------------------------------------------------

    assign trim_run = state == TRIM;
    assign taps_on  = state == TAP_LOAD || state == PRBS_CHECK || state == MISSION;
    assign prbs_run = state == PRBS_CHECK || (state == MISSION && mission_prbs);

endmodule
