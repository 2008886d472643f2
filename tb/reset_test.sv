// =============================================================================
// reset_test.sv  unknown outputs of the logic after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic clk125 = 1'b0;
    logic clk250 = 1'b0;

    initial begin
        #1;
        forever begin
            clk250 = 1'b1;
            clk125 = ~clk125;
            #2 clk250 = 1'b0;
            #2;
        end
    end

    // -------------------------------------------------------------------------
    // Logic alone, every input known
    // -------------------------------------------------------------------------

    logic         reset_n = 1'b0;
    logic [127:0] lines;
    logic [15:0]  read_data;
    logic         comparator_clock, comparator_swap, replica_msb, replica_lsb;
    logic [5:0]   trim;
    logic [127:0] sel;
    logic [3:0]   mux_on;

    lane_logic dut (
        .clk125           (clk125),
        .clk250           (clk250),
        .reset_n          (reset_n),
        .data             ('0),
        .lines            (lines),
        .address          (8'h00),
        .write_data       (16'h0000),
        .write_enable     (1'b0),
        .read_data        (read_data),
        .bias_ready       (1'b0),
        .comparator_q     (1'b0),
        .comparator_clock (comparator_clock),
        .comparator_swap  (comparator_swap),
        .replica_msb      (replica_msb),
        .replica_lsb      (replica_lsb),
        .trim             (trim),
        .sel              (sel),
        .mux_on           (mux_on)
    );

    // -------------------------------------------------------------------------
    // Count
    // -------------------------------------------------------------------------

    localparam int OUTPUT_BITS = $bits(lines) + $bits(read_data) + 4 + $bits(trim) + $bits(sel)
                                 + $bits(mux_on);

    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int           count = 0;
        outputs = {lines, read_data, comparator_clock, comparator_swap,
                   replica_msb, replica_lsb, trim, sel, mux_on};
        for (int b = 0; b < $bits(outputs); b++)
            if ($isunknown(outputs[b]))
                count++;
        return count;
    endfunction

    int during, after;

    // Reset is asserted from time zero with every flop unknown, counted while
    // it is held and again after its release.
    initial begin
        repeat (4) @(posedge clk125);
        #1 during = unknown_bits();
        @(negedge clk125) reset_n = 1'b1;
        repeat (8) @(posedge clk125);
        #1 after = unknown_bits();

        $display("reset_output_bits = %0d", OUTPUT_BITS);
        $display("reset_unknown_during = %0d", during);
        $display("reset_unknown_after = %0d", after);
        $display("reset_unknown_outputs = %0d", during + after);
        $finish;
    end

endmodule
