// =============================================================================
// trim_run.sv  sequencer and trim loop around the replica models
// =============================================================================

`timescale 1ns / 1ps

module trim_run;

    // -------------------------------------------------------------------------
    // Model parameters from plusargs, every one required
    // -------------------------------------------------------------------------

    real vcc, i_fixed, i_msb, r_lsb, r_msb, ratio, vos;
    real i_bit0, i_bit1, i_bit2, i_bit3, i_bit4, i_bit5;

    function automatic real required(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "trim_run: +%s=<real> is required", name);
        for (int n = 0; n < text.len(); n++)
            if (!((text[n] >= "0" && text[n] <= "9") || text[n] == "." || text[n] == "e"
                  || text[n] == "E" || text[n] == "+" || text[n] == "-"))
                $fatal(1, "trim_run: +%s=%s is not a number", name, text);
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "trim_run: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        vcc     = required("vcc");
        i_fixed = required("i_fixed");
        i_bit0  = required("i_bit0");
        i_bit1  = required("i_bit1");
        i_bit2  = required("i_bit2");
        i_bit3  = required("i_bit3");
        i_bit4  = required("i_bit4");
        i_bit5  = required("i_bit5");
        i_msb   = required("i_msb");
        r_lsb   = required("r_lsb");
        r_msb   = required("r_msb");
        ratio   = required("ratio");
        vos     = required("vos");
    end

    // -------------------------------------------------------------------------
    // Clocks, rising edges of clk125 on every other clk250 edge
    // -------------------------------------------------------------------------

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
    // Logic and models
    // -------------------------------------------------------------------------

    logic         reset_n = 1'b0;
    logic [7:0]   address = '0;
    logic [15:0]  write_data = '0;
    logic         write_enable = 1'b0;
    logic [15:0]  read_data;
    logic [127:0] lines;
    logic         comparator_q, comparator_clock, comparator_swap;
    logic         replica_msb, replica_lsb;
    logic [5:0]   trim;
    logic [127:0] sel;
    logic [3:0]   mux_on;
    real          i_lsb, inp, inn;

    lane_logic dut (
        .clk125           (clk125),
        .clk250           (clk250),
        .reset_n          (reset_n),
        .data             ('0),
        .lines            (lines),
        .address          (address),
        .write_data       (write_data),
        .write_enable     (write_enable),
        .read_data        (read_data),
        .bias_ready       (1'b1),
        .comparator_q     (comparator_q),
        .comparator_clock (comparator_clock),
        .comparator_swap  (comparator_swap),
        .replica_msb      (replica_msb),
        .replica_lsb      (replica_lsb),
        .trim             (trim),
        .sel              (sel),
        .mux_on           (mux_on)
    );

    trim_dac dac (
        .code (trim), .i_fixed (i_fixed),
        .i_bit0 (i_bit0), .i_bit1 (i_bit1), .i_bit2 (i_bit2),
        .i_bit3 (i_bit3), .i_bit4 (i_bit4), .i_bit5 (i_bit5),
        .i_lsb (i_lsb)
    );

    replica slice (
        .m (replica_msb), .l (replica_lsb), .swap (comparator_swap),
        .vcc (vcc), .i_msb (i_msb), .i_lsb (i_lsb),
        .r_msb (r_msb), .r_lsb (r_lsb), .ratio (ratio),
        .inp (inp), .inn (inn)
    );

    strongarm comparator (
        .inp (inp), .inn (inn), .vos (vos), .clk (comparator_clock), .q (comparator_q)
    );

    // -------------------------------------------------------------------------
    // Search trace, +trace prints the code at each compare
    // -------------------------------------------------------------------------

    bit trace;
    int cycle = 0;

    initial trace = $test$plusargs("trace");

    always @(posedge clk125)
        if (reset_n)
            cycle <= cycle + 1;

    always @(posedge comparator_clock)
        if (trace)
            $display("trace cycle %0d code %0d swap %0d", cycle, trim, comparator_swap);

    // -------------------------------------------------------------------------
    // Register port
    // -------------------------------------------------------------------------

    task automatic read_register(input logic [7:0] where, output logic [15:0] value);
        @(negedge clk125) address = where;
        @(posedge clk125);
        @(negedge clk125) value = read_data;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    localparam int    MAX_POLLS = 4000;                 // 64 cycles each

    logic [15:0] value, state, status, flips;

    function automatic string step_name(input int step);
        case (step)
            0:       return "reset";
            1:       return "bias_wait";
            2:       return "trim";
            3:       return "tap_load";
            default: return "prbs_check";
        endcase
    endfunction

    function automatic string state_name(input logic [2:0] code);
        case (code)
            3'd0:    return "reset";
            3'd1:    return "bias_wait";
            3'd2:    return "trim";
            3'd3:    return "tap_load";
            3'd4:    return "prbs_check";
            3'd5:    return "mission";
            3'd7:    return "failed";
            default: return "unknown";
        endcase
    endfunction

    initial begin
        #0;
        repeat (4) @(posedge clk125);
        @(negedge clk125) reset_n = 1'b1;

        state = '0;
        for (int poll = 0; poll < MAX_POLLS; poll++) begin
            repeat (64) @(posedge clk125);
            read_register(8'h02, state);
            if (state[2:0] == 3'd5 || state[2:0] == 3'd7)
                break;
        end
        if (state[2:0] != 3'd5 && state[2:0] != 3'd7)
            $fatal(1, "trim_run: sequencer still in %s after %0d cycles",
                   state_name(state[2:0]), 64 * MAX_POLLS);

        read_register(8'h03, value);
        $display("trim_code = %0d", value[5:0]);
        read_register(8'h04, flips);
        $display("flip_code_normal = %0d", flips[6] ? int'(flips[5:0]) : -1);
        $display("flip_code_swapped = %0d", flips[14] ? int'(flips[13:8]) : -1);
        $display("final_state = %0d", state[2:0]);
        $display("final state: %s", state_name(state[2:0]));

        read_register(8'h01, status);
        $display("status_mission = %0d", status[0]);
        $display("status_failed = %0d", status[1]);
        $display("status_trim_range = %0d", status[2]);
        $display("status_trim_end = %0d", status[3]);
        $display("status_prbs_error = %0d", status[4]);
        for (int n = 0; n < 5; n++)
            $display("status_timeout_%s = %0d", step_name(n), status[5 + n]);

        for (int n = 0; n < 5; n++) begin
            read_register(8'h10 + 8'(n), value);
            $display("cycles_%s = %0d", step_name(n), value);
            read_register(8'h08 + 8'(n), value);
            $display("timeout_%s = %0d", step_name(n), value);
        end
        $finish;
    end

endmodule
