// =============================================================================
// trim_loop.sv  level trim against the replica, offset cancelled
// =============================================================================

`timescale 1ns / 1ps

module trim_loop (
    input  logic       clk,
    input  logic       reset,
    input  logic       run,
    input  logic [7:0] settle_cycles,

    // replica and comparator
    input  logic       comparator_q,
    output logic       comparator_clock,
    output logic       swap,
    output logic       replica_msb,
    output logic       replica_lsb,
    output logic [5:0] code,

    // result
    output logic       done,
    output logic       failed,
    output logic [5:0] trim_found,
    output logic [5:0] flip_normal,
    output logic [5:0] flip_swapped,
    output logic       normal_found,
    output logic       swapped_found
);

    localparam logic [5:0] CODE_START   = 6'd32;
    localparam logic [5:0] CODE_TOP     = 6'd63;
    localparam logic [1:0] CLOCK_CYCLES = 2'd3;     // four cycles high

    // static replica code, MSB current on one output and LSB on the other
    assign replica_msb = 1'b1;
    assign replica_lsb = 1'b0;

    // -------------------------------------------------------------------------
    // Comparator output
    // -------------------------------------------------------------------------

    // Near the flip point the StrongARM's inputs are nearly equal and its
    // decision can be late, so its output passes two flops before it is read.
    logic [1:0] q_sync;

    always_ff @(posedge clk or posedge reset)
        if (reset)
            q_sync <= '0;
        else
            q_sync <= {q_sync[0], comparator_q};

    // q is high when inp is above inn. Normal inputs put the LSB output on inp
    // and the ladder midpoint on inn, so q high means too little LSB current.
    logic too_small;
    assign too_small = swap ? ~q_sync[1] : q_sync[1];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------

    // Each pass steps from mid-scale toward the flip and takes as its flip
    // code the lowest code judged to have too much LSB current. The trim code
    // is the mean of the two flip codes, rounded down, which lies up to one
    // code above the offset-free flip point.
    typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, DONE, FAILED} step_t;

    step_t      step;
    logic [7:0] count;
    logic       first;
    logic       upward;
    logic       going_up;

    assign going_up = first ? too_small : upward;
    assign done     = step == DONE;
    assign failed   = step == FAILED;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            step             <= IDLE;
            count            <= '0;
            first            <= 1'b1;
            upward           <= 1'b0;
            code             <= CODE_START;
            swap             <= 1'b0;
            comparator_clock <= 1'b0;
            trim_found       <= CODE_START;
            flip_normal      <= '0;
            flip_swapped     <= '0;
            normal_found     <= 1'b0;
            swapped_found    <= 1'b0;
        end else if (!run) begin
            step             <= IDLE;
            swap             <= 1'b0;
            comparator_clock <= 1'b0;
        end else begin
            case (step)
                IDLE: begin
                    step          <= SETTLE;
                    count         <= settle_cycles;
                    first         <= 1'b1;
                    code          <= CODE_START;
                    swap          <= 1'b0;
                    normal_found  <= 1'b0;
                    swapped_found <= 1'b0;
                end

                SETTLE:
                    if (count == 0) begin
                        comparator_clock <= 1'b1;
                        count            <= 8'(CLOCK_CYCLES);
                        step             <= COMPARE;
                    end else begin
                        count <= count - 8'd1;
                    end

                COMPARE:
                    if (count != 0) begin
                        count <= count - 8'd1;
                    end else begin
                        comparator_clock <= 1'b0;
                        first            <= 1'b0;
                        upward           <= going_up;
                        count            <= settle_cycles;
                        step             <= SETTLE;

                        // range check, then step or end the pass
                        if (going_up && too_small) begin
                            if (code == CODE_TOP)
                                step <= FAILED;
                            else
                                code <= code + 6'd1;
                        end else if (!going_up && !too_small) begin
                            if (code == 0)
                                step <= FAILED;
                            else
                                code <= code - 6'd1;
                        end else if (!swap) begin
                            flip_normal  <= going_up ? code : code + 6'd1;
                            normal_found <= 1'b1;
                            swap         <= 1'b1;
                            first        <= 1'b1;
                            code         <= CODE_START;
                        end else begin
                            flip_swapped  <= going_up ? code : code + 6'd1;
                            swapped_found <= 1'b1;
                            trim_found    <= 6'((7'(flip_normal) + 7'(going_up ? code : code + 6'd1)) >> 1);
                            step          <= DONE;
                        end
                    end

                default: ;
            endcase
        end

endmodule
