// =============================================================================
// logic_bench.sv  self-checking logic bench around the replica models
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    // -------------------------------------------------------------------------
    // Tally
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input logic good, input string what);
        checks++;
        if (good !== 1'b1) begin
            failures++;
            $display("check failed: %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Clocks, rising edges of clk125 on every other clk250 edge
    // -------------------------------------------------------------------------

    logic clk125 = 1'b0;
    logic clk250 = 1'b0;
    logic clk250_on = 1'b1;

    initial begin
        #1;
        forever begin
            clk250 = clk250_on;
            clk125 = ~clk125;
            #2 clk250 = 1'b0;
            #2;
        end
    end

    // -------------------------------------------------------------------------
    // Logic and models
    // -------------------------------------------------------------------------

    real vcc, i_fixed, i_msb, r_lsb, r_msb, ratio, vos;
    real i_bit [6];

    logic         reset_n = 1'b0;
    logic [255:0] data = '0;
    logic [7:0]   address = '0;
    logic [15:0]  write_data = '0;
    logic         write_enable = 1'b0;
    logic         bias_ready;
    logic [15:0]  read_data;
    logic [127:0] lines;
    logic         comparator_q, comparator_clock, comparator_swap;
    logic         replica_msb, replica_lsb;
    logic [5:0]   trim;
    logic [127:0] sel;
    logic [3:0]   mux_on;
    real          i_lsb, inp, inn;
    real          i_ref = 0.0;

    localparam real I_REFERENCE = 100e-6;

    lane_logic dut (
        .clk125           (clk125),
        .clk250           (clk250),
        .reset_n          (reset_n),
        .data             (data),
        .lines            (lines),
        .address          (address),
        .write_data       (write_data),
        .write_enable     (write_enable),
        .read_data        (read_data),
        .bias_ready       (bias_ready),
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
        .i_bit0 (i_bit[0]), .i_bit1 (i_bit[1]), .i_bit2 (i_bit[2]),
        .i_bit3 (i_bit[3]), .i_bit4 (i_bit[4]), .i_bit5 (i_bit[5]),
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

    bias bias_cell (
        .iref (i_ref), .ready (bias_ready)
    );

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] STATUS      = 8'h01;
    localparam logic [7:0] STATE       = 8'h02;
    localparam logic [7:0] TRIM_CODE   = 8'h03;
    localparam logic [7:0] FLIP_CODES  = 8'h04;
    localparam logic [7:0] SETTLE      = 8'h05;
    localparam logic [7:0] PRBS_WORDS  = 8'h06;
    localparam logic [7:0] PRBS_ERRORS = 8'h07;
    localparam logic [7:0] TIMEOUT     = 8'h08;
    localparam logic [7:0] CYCLES      = 8'h10;
    localparam logic [7:0] TAP         = 8'h20;

    localparam logic [2:0] S_RESET      = 3'd0;
    localparam logic [2:0] S_BIAS_WAIT  = 3'd1;
    localparam logic [2:0] S_TRIM       = 3'd2;
    localparam logic [2:0] S_TAP_LOAD   = 3'd3;
    localparam logic [2:0] S_PRBS_CHECK = 3'd4;
    localparam logic [2:0] S_MISSION    = 3'd5;
    localparam logic [2:0] S_FAILED     = 3'd7;

    // status bits
    localparam int B_MISSION    = 0;
    localparam int B_FAILED     = 1;
    localparam int B_TRIM_RANGE = 2;
    localparam int B_TRIM_END   = 3;
    localparam int B_PRBS       = 4;
    localparam int B_TIMEOUT    = 5;

    // reset values
    function automatic logic [15:0] timeout_reset(input int step);
        case (step)
            0:       return 16'd256;
            1:       return 16'd4096;
            2:       return 16'd8192;
            3:       return 16'd256;
            default: return 16'd1024;
        endcase
    endfunction

    task automatic read_register(input logic [7:0] where, output logic [15:0] value);
        @(negedge clk125) address = where;
        @(posedge clk125);
        @(negedge clk125) value = read_data;
    endtask

    task automatic write_register(input logic [7:0] where, input logic [15:0] value);
        @(negedge clk125);
        address      = where;
        write_data   = value;
        write_enable = 1'b1;
        @(negedge clk125);
        write_enable = 1'b0;
    endtask

    function automatic string hex(input logic [15:0] value);
        return $sformatf("0x%04h", value);
    endfunction

    // -------------------------------------------------------------------------
    // Expected trim from the model equations
    // -------------------------------------------------------------------------

    function automatic real dac_current(input int code);
        real current = i_fixed;
        for (int k = 0; k < 6; k++)
            if (code[k])
                current += i_bit[k];
        return current;
    endfunction

    // comparator decision of "too little LSB current" at one code
    function automatic logic too_small(input int code, input logic swapped);
        real v_lsb = vcc - r_lsb * dac_current(code);
        real v_mid = vcc - ratio * r_msb * i_msb;
        if (!swapped)
            return (v_lsb - v_mid + vos) > 0.0;
        return !((v_mid - v_lsb + vos) > 0.0);
    endfunction

    // lowest code judged too large, reached by stepping from mid-scale, or -1
    function automatic int expected_flip(input logic swapped);
        if (too_small(32, swapped)) begin
            for (int code = 33; code <= 63; code++)
                if (!too_small(code, swapped))
                    return code;
        end else begin
            for (int code = 31; code >= 0; code--)
                if (too_small(code, swapped))
                    return code + 1;
        end
        return -1;
    endfunction

    // offset-free balance point as a fractional code, or -1 off the DAC
    function automatic real balance_code();
        real target = ratio * r_msb * i_msb / r_lsb;
        for (int code = 0; code < 63; code++)
            if (dac_current(code) <= target && target < dac_current(code + 1))
                return code + (target - dac_current(code)) / (dac_current(code + 1) - dac_current(code));
        return -1.0;
    endfunction

    // -------------------------------------------------------------------------
    // Case control
    // -------------------------------------------------------------------------

    task automatic nominal_models();
        vcc      = 2.5;
        i_fixed  = 3.3e-4;
        i_bit[0] = 3.44e-6;
        i_bit[1] = 6.9e-6;
        i_bit[2] = 1.38e-5;
        i_bit[3] = 2.75e-5;
        i_bit[4] = 5.5e-5;
        i_bit[5] = 1.1e-4;
        i_msb    = 8.8e-4;
        r_lsb    = 640.0;
        r_msb    = 640.0;
        ratio    = 0.5;
        vos      = 0.0;
    endtask

    // Reset with the reference off, so that registers can be set first. The
    // flag follows the reference only after the cell's filter time, so reset
    // is held until it has fallen.
    task automatic restart();
        i_ref        = 0.0;
        clk250_on    = 1'b1;
        write_enable = 1'b0;
        data         = '0;
        @(negedge clk125) reset_n = 1'b0;
        repeat (3) @(negedge clk125);
        wait (bias_ready === 1'b0);
        @(negedge clk125) reset_n = 1'b1;
        repeat (8) @(negedge clk125);
    endtask

    task automatic settle(output logic [2:0] state, input int max_cycles);
        logic [15:0] value;
        for (int n = 0; n < max_cycles; n += 32) begin
            repeat (32) @(posedge clk125);
            read_register(STATE, value);
            state = value[2:0];
            if (state == S_MISSION || state == S_FAILED)
                return;
        end
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int max_cycles, output logic reached);
        reached = 1'b0;
        for (int n = 0; n < max_cycles; n++) begin
            @(negedge clk125);
            if (dut.state == wanted) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    // the status register against the bits that must be set, all others clear
    task automatic check_status(input logic [9:0] expected, input string tag);
        logic [15:0] value;
        read_register(STATUS, value);
        for (int b = 0; b < 10; b++)
            check(value[b] == expected[b],
                  $sformatf("%s status bit %0d reads %0d, expected %0d", tag, b, value[b], expected[b]));
    endtask

    // -------------------------------------------------------------------------
    // Trim cases
    // -------------------------------------------------------------------------

    int trim_fail_flagged = 0;

    task automatic trim_case(input string tag, output logic [2:0] state);
        logic [15:0] value, flips, trim_read;
        logic [9:0]  expected_status;
        int          flip_normal, flip_swapped, code;
        real         balance;

        restart();
        i_ref = I_REFERENCE;
        settle(state, 20000);

        flip_normal  = expected_flip(1'b0);
        flip_swapped = expected_flip(1'b1);
        balance      = balance_code();

        // flip codes, found flags and the passes that ran
        read_register(FLIP_CODES, flips);
        value = flips;
        check(value[6] == (flip_normal >= 0), $sformatf("%s normal flip found flag %0d", tag, value[6]));
        if (flip_normal >= 0)
            check(value[5:0] == flip_normal,
                  $sformatf("%s normal flip %0d, expected %0d", tag, value[5:0], flip_normal));
        if (flip_normal >= 0) begin
            check(value[14] == (flip_swapped >= 0), $sformatf("%s swapped flip found flag %0d", tag, value[14]));
            if (flip_swapped >= 0)
                check(value[13:8] == flip_swapped,
                      $sformatf("%s swapped flip %0d, expected %0d", tag, value[13:8], flip_swapped));
        end

        expected_status = '0;
        read_register(TRIM_CODE, value);
        trim_read = value;
        if (flip_normal < 0 || flip_swapped < 0) begin
            expected_status[B_FAILED]     = 1'b1;
            expected_status[B_TRIM_RANGE] = 1'b1;
            check(state == S_FAILED, $sformatf("%s ends in state %0d, expected failed", tag, state));
            check(value[5:0] == 6'd32, $sformatf("%s trim code %0d changed by a failed trim", tag, value[5:0]));
        end else begin
            code = (flip_normal + flip_swapped) / 2;
            if (code == 0 || code == 63) begin
                expected_status[B_FAILED]   = 1'b1;
                expected_status[B_TRIM_END] = 1'b1;
                check(state == S_FAILED, $sformatf("%s ends in state %0d, expected failed", tag, state));
                check(value[5:0] == 6'd32, $sformatf("%s trim code %0d changed by a failed trim", tag, value[5:0]));
            end else begin
                expected_status[B_MISSION] = 1'b1;
                check(state == S_MISSION, $sformatf("%s ends in state %0d, expected mission", tag, state));
                check(value[5:0] == code, $sformatf("%s trim code %0d, expected %0d", tag, value[5:0], code));
                check(balance >= 0.0 && value[5:0] >= balance - 1.0 && value[5:0] <= balance + 1.0,
                      $sformatf("%s trim code %0d is not within one code of the balance at %0.2f",
                                tag, value[5:0], balance));
                check(trim == code, $sformatf("%s DAC driven with %0d, expected %0d", tag, trim, code));
                check(comparator_swap == 1'b0 && comparator_clock == 1'b0,
                      $sformatf("%s comparator left swapped or clocked", tag));
            end
        end
        check_status(expected_status, tag);
        if (state == S_FAILED)
            check(sel == '0 && mux_on == '0, {tag, " failed with enables or final muxes on"});

        // cycles within the trim time-out
        read_register(CYCLES + 8'd2, value);
        if (state == S_MISSION)
            check(value > 0 && value < timeout_reset(2),
                  $sformatf("%s trim took %0d cycles against %0d", tag, value, timeout_reset(2)));
        $display("case %s: flip codes %0d and %0d, trim code %0d, balance %0.2f, state %0d, trim cycles %0d",
                 tag, flips[6] ? int'(flips[5:0]) : -1, flips[14] ? int'(flips[13:8]) : -1,
                 trim_read[5:0], balance, state, value);
    endtask

    task automatic trim_cases();
        logic [2:0]  state;
        logic [15:0] value;

        nominal_models();
        trim_case("nominal", state);

        nominal_models(); vos = 10e-3;
        trim_case("offset +10 mV", state);
        check(expected_flip(0) > expected_flip(1), "positive offset raises the normal flip");

        nominal_models(); vos = -10e-3;
        trim_case("offset -10 mV", state);
        check(expected_flip(0) < expected_flip(1), "negative offset lowers the normal flip");

        nominal_models(); vos = 25e-3;
        trim_case("offset +25 mV", state);

        nominal_models(); vos = -25e-3;
        trim_case("offset -25 mV", state);

        nominal_models(); ratio = 0.48;
        trim_case("ratio 0.48", state);

        nominal_models(); ratio = 0.53; vos = 5e-3;
        trim_case("ratio 0.53, offset +5 mV", state);

        nominal_models(); r_lsb = 600.0;
        trim_case("LSB load 600 ohm", state);

        // flip point above the DAC, the required out-of-range case
        nominal_models(); ratio = 0.70;
        trim_case("ratio 0.70, above the DAC", state);
        read_register(STATUS, value);
        trim_fail_flagged = state == S_FAILED && value[B_FAILED] && value[B_TRIM_RANGE];
        check(trim_fail_flagged == 1, "out-of-range trim not flagged");

        // the same below the DAC
        nominal_models(); ratio = 0.35;
        trim_case("ratio 0.35, below the DAC", state);
        check(state == S_FAILED, "trim below the DAC not failed");

        // offsets large enough to push both flip points off the DAC
        nominal_models(); vos = 80e-3;
        trim_case("offset +80 mV", state);
        check(state == S_FAILED, "offset beyond the DAC not failed");

        // one flip point on the DAC and the other off it, in either pass
        nominal_models(); ratio = 0.60; vos = 20e-3;
        trim_case("ratio 0.60, offset +20 mV", state);
        check(state == S_FAILED && expected_flip(0) < 0 && expected_flip(1) >= 0,
              "normal flip off the DAC not failed");
        nominal_models(); ratio = 0.60; vos = -20e-3;
        trim_case("ratio 0.60, offset -20 mV", state);
        check(state == S_FAILED && expected_flip(0) >= 0 && expected_flip(1) < 0,
              "swapped flip off the DAC not failed");

        // both flip points on the last code, so the trim code is at the end
        nominal_models(); ratio = 545e-6 / 8.8e-4;
        trim_case("balance at code 62.5", state);
        read_register(STATUS, value);
        check(state == S_FAILED && value[B_TRIM_END], "trim code at the end of the DAC not flagged");

        // a failed state is left only through reset
        i_ref = I_REFERENCE;
        write_register(CONTROL, 16'h0001);
        repeat (2000) @(posedge clk125);
        read_register(STATE, value);
        check(value[2:0] == S_FAILED, "failed state left without reset");
        nominal_models();
        restart();
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_MISSION, "reset does not clear the failed state");
    endtask

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    task automatic register_cases();
        logic [15:0] value;
        logic [15:0] pattern;

        nominal_models();
        restart();

        // reset values, read while the sequencer waits for bias
        read_register(CONTROL, value);     check(value == 16'h0000, {"control reset ", hex(value)});
        read_register(STATUS, value);      check(value == 16'h0000, {"status reset ", hex(value)});
        read_register(STATE, value);       check(value == S_BIAS_WAIT, {"state in bias wait ", hex(value)});
        read_register(TRIM_CODE, value);   check(value == 16'd32, {"trim code reset ", hex(value)});
        read_register(FLIP_CODES, value);  check(value == 16'h0000, {"flip codes reset ", hex(value)});
        read_register(SETTLE, value);      check(value == 16'd32, {"settle reset ", hex(value)});
        read_register(PRBS_WORDS, value);  check(value == 16'd64, {"PRBS words reset ", hex(value)});
        read_register(PRBS_ERRORS, value); check(value == 16'h0000, {"PRBS errors reset ", hex(value)});
        for (int n = 0; n < 5; n++) begin
            read_register(TIMEOUT + 8'(n), value);
            check(value == timeout_reset(n), $sformatf("time-out %0d reset %s", n, hex(value)));
        end
        read_register(CYCLES, value);
        check(value > 0 && value < timeout_reset(0), $sformatf("reset step cycles %0d", value));
        for (int n = 1; n < 5; n++) begin
            read_register(CYCLES + 8'(n), value);
            check(value == 16'h0000, $sformatf("cycles %0d reset %s", n, hex(value)));
        end
        for (int s = 0; s < 16; s++) begin
            read_register(TAP + 8'(s), value);
            check(value == 16'd2, $sformatf("tap slice %0d reset %s", s, hex(value)));
        end
        read_register(8'h30, value);       check(value == 16'h0000, {"unused address ", hex(value)});
        check(sel == '0, "predriver enables on before the tap load");
        check(mux_on == '0, "final muxes on before the tap load");
        check(trim == 6'd32, "DAC code at reset");

        // read and write, masked to each width
        pattern = 16'hA5C3;
        write_register(SETTLE, pattern);     read_register(SETTLE, value);
        check(value == 16'h00C3, {"settle write ", hex(value)});
        write_register(PRBS_WORDS, pattern); read_register(PRBS_WORDS, value);
        check(value == pattern, {"PRBS words write ", hex(value)});
        write_register(TRIM_CODE, 16'hFFFF); read_register(TRIM_CODE, value);
        check(value == 16'd63, {"trim code write ", hex(value)});
        for (int n = 0; n < 5; n++) begin
            write_register(TIMEOUT + 8'(n), pattern ^ 16'(n)); read_register(TIMEOUT + 8'(n), value);
            check(value == (pattern ^ 16'(n)), $sformatf("time-out %0d write %s", n, hex(value)));
        end
        for (int s = 0; s < 16; s++) begin
            write_register(TAP + 8'(s), 16'(s % 8) | 16'hFFF8); read_register(TAP + 8'(s), value);
            check(value == 16'(s % 8), $sformatf("tap slice %0d write %s", s, hex(value)));
        end

        // every code in every slice, the whole map written before it is read
        for (int shift = 1; shift < 8; shift++) begin
            for (int s = 0; s < 16; s++)
                write_register(TAP + 8'(s), 16'((s + shift) % 8));
            for (int s = 0; s < 16; s++) begin
                read_register(TAP + 8'(s), value);
                check(value == 16'((s + shift) % 8),
                      $sformatf("tap slice %0d reads %s, written %0d", s, hex(value), (s + shift) % 8));
            end
        end
        write_register(CONTROL, 16'hFFFF); read_register(CONTROL, value);
        check(value == 16'h0001, {"control write, error insert reads back ", hex(value)});

        // read-only registers ignore writes
        write_register(STATUS, 16'hFFFF);      read_register(STATUS, value);
        check(value == 16'h0000, {"status written ", hex(value)});
        write_register(STATE, 16'hFFFF);       read_register(STATE, value);
        check(value == S_BIAS_WAIT, {"state written ", hex(value)});
        write_register(FLIP_CODES, 16'hFFFF);  read_register(FLIP_CODES, value);
        check(value == 16'h0000, {"flip codes written ", hex(value)});
        write_register(PRBS_ERRORS, 16'hFFFF); read_register(PRBS_ERRORS, value);
        check(value == 16'h0000, {"PRBS errors written ", hex(value)});
        write_register(CYCLES + 8'd1, 16'hFFFF); read_register(CYCLES + 8'd1, value);
        check(value == 16'h0000, {"cycles written ", hex(value)});

        // every register back to its reset value
        restart();
        read_register(TRIM_CODE, value); check(value == 16'd32, {"trim code after reset ", hex(value)});
        read_register(TAP + 8'd7, value); check(value == 16'd2, {"tap slice after reset ", hex(value)});
        read_register(CONTROL, value);   check(value == 16'h0000, {"control after reset ", hex(value)});
    endtask

    // -------------------------------------------------------------------------
    // Tap map
    // -------------------------------------------------------------------------

    localparam logic [2:0] PRE_PLUS    = 3'd0;
    localparam logic [2:0] PRE_MINUS   = 3'd1;
    localparam logic [2:0] MAIN_PLUS   = 3'd2;
    localparam logic [2:0] MAIN_MINUS  = 3'd3;
    localparam logic [2:0] POST_PLUS   = 3'd4;
    localparam logic [2:0] POST_MINUS  = 3'd5;
    localparam logic [2:0] POST2_PLUS  = 3'd6;
    localparam logic [2:0] POST2_MINUS = 3'd7;

    // slices in order: pre, then main, post and post2, each count signed
    typedef logic [15:0][2:0] tap_map_t;

    function automatic tap_map_t signed_map(input int pre, input int main, input int post, input int post2);
        tap_map_t map;
        int       counts [4] = '{pre, main, post, post2};
        int       s = 0;
        for (int tap = 0; tap < 4; tap++)
            for (int n = 0; n < (counts[tap] < 0 ? -counts[tap] : counts[tap]); n++) begin
                map[s] = 3'(2 * tap + (counts[tap] < 0));
                s++;
            end
        return map;
    endfunction

    // taps that the slices of a map use, bit t for tap t
    function automatic logic [3:0] map_taps(input tap_map_t map);
        logic [3:0] taps = '0;
        for (int s = 0; s < 16; s++)
            taps[map[s] >> 1] = 1'b1;
        return taps;
    endfunction

    // One map through the sequencer to mission. Enables stay off until the
    // tap load, then every slice drives exactly the enable of its code and
    // the final muxes of the taps in use are on.
    task automatic tap_load_case(input string tag, input tap_map_t map, input logic write_map,
                                 input logic [3:0] taps);
        logic [2:0]  state;
        logic [15:0] value;
        logic [7:0]  expected;
        logic        reached;
        int          early_cycles = 0;
        int          early_mux_cycles = 0;

        check(map_taps(map) == taps, $sformatf("%s: map uses taps %04b, case expects %04b", tag, map_taps(map), taps));

        nominal_models();
        restart();
        if (write_map)
            for (int s = 0; s < 16; s++)
                write_register(TAP + 8'(s), 16'(map[s]));
        check(sel == '0, {tag, ": enables on after the map was written"});
        check(mux_on == '0, {tag, ": final muxes on after the map was written"});

        i_ref = I_REFERENCE;
        fork
            wait_state(S_TAP_LOAD, 20000, reached);
            forever @(negedge clk125) begin
                early_cycles += sel != '0;
                early_mux_cycles += mux_on != '0;
            end
        join_any
        disable fork;
        check(reached, {tag, ": tap load never entered"});
        check(early_cycles == 0, $sformatf("%s: enables on in %0d cycles before the tap load", tag, early_cycles));
        check(early_mux_cycles == 0,
              $sformatf("%s: final muxes on in %0d cycles before the tap load", tag, early_mux_cycles));

        // the enable register follows the step one clock later
        check(sel == '0, {tag, ": enables on in the first cycle of the tap load"});
        check(mux_on == '0, {tag, ": final muxes on in the first cycle of the tap load"});
        @(negedge clk125);
        check(mux_on == taps, $sformatf("%s: final muxes %04b in the tap load, expected %04b", tag, mux_on, taps));
        for (int s = 0; s < 16; s++) begin
            expected = 8'b1 << map[s];
            check(sel[8 * s +: 8] == expected,
                  $sformatf("%s: slice %0d code %0d enables %08b, expected %08b",
                            tag, s, map[s], sel[8 * s +: 8], expected));
        end

        settle(state, 20000);
        check(state == S_MISSION, $sformatf("%s: ends in state %0d, expected mission", tag, state));
        read_register(CYCLES + 8'd3, value);
        check(value == 16'd32, $sformatf("%s: tap load took %0d cycles, settle count 32", tag, value));
        check(mux_on == taps, $sformatf("%s: final muxes %04b in mission, expected %04b", tag, mux_on, taps));
        for (int s = 0; s < 16; s++) begin
            expected = 8'b1 << map[s];
            check(sel[8 * s +: 8] == expected,
                  $sformatf("%s: slice %0d enables %08b in mission, expected %08b",
                            tag, s, sel[8 * s +: 8], expected));
            read_register(TAP + 8'(s), value);
            check(value == 16'(map[s]), $sformatf("%s: slice %0d reads %s, written %0d", tag, s, hex(value), map[s]));
        end
    endtask

    task automatic tap_cases();
        tap_map_t map;

        // reset map, every slice main plus
        for (int s = 0; s < 16; s++)
            map[s] = MAIN_PLUS;
        tap_load_case("reset map", map, 1'b0, 4'b0010);

        // every code twice
        for (int s = 0; s < 16; s++)
            map[s] = 3'(s % 8);
        tap_load_case("all eight codes", map, 1'b1, 4'b1111);

        // four taps, post2 minus in the last slice
        map = signed_map(-1, 10, -4, -1);
        check(map[0] == PRE_MINUS && map[1] == MAIN_PLUS && map[10] == MAIN_PLUS && map[11] == POST_MINUS
              && map[14] == POST_MINUS && map[15] == POST2_MINUS, "four-tap map -1, 10, -4, -1 built wrongly");
        tap_load_case("map -1, 10, -4, -1", map, 1'b1, 4'b1111);
        check(sel[8 * 15 +: 8] == 8'b1000_0000, "post2 minus is enable 7");
        check(sel[0 +: 8] == 8'b0000_0010, "pre minus is enable 1");

        // post2 plus against a minus post
        map = signed_map(-1, 11, -2, 2);
        check(map[11] == MAIN_PLUS && map[12] == POST_MINUS && map[14] == POST2_PLUS && map[15] == POST2_PLUS,
              "four-tap map -1, 11, -2, +2 built wrongly");
        tap_load_case("map -1, 11, -2, +2", map, 1'b1, 4'b1111);
        check(sel[8 * 14 +: 8] == 8'b0100_0000 && sel[8 * 15 +: 8] == 8'b0100_0000, "post2 plus is enable 6");
        check(sel[8 * 12 +: 8] == 8'b0010_0000, "post minus is enable 5");

        // post2 unused, then a tap switched on and off by writes in mission
        map = signed_map(-1, 11, -4, 0);
        check(map[0] == PRE_MINUS && map[11] == MAIN_PLUS && map[12] == POST_MINUS && map[15] == POST_MINUS,
              "four-tap map -1, 11, -4, 0 built wrongly");
        tap_load_case("map -1, 11, -4, 0", map, 1'b1, 4'b0111);
        mission_write_case("map -1, 11, -4, 0", 15, POST2_PLUS, 4'b1111);
        mission_write_case("map -1, 11, -4, 0", 0, MAIN_PLUS, 4'b1110);
        mission_write_case("map -1, 11, -4, 0", 15, POST_MINUS, 4'b0110);
        mission_write_case("map -1, 11, -4, 0", 0, PRE_MINUS, 4'b0111);

        // main alone, then every slice moved to post; main stays on until its last slice leaves
        map = signed_map(0, 16, 0, 0);
        tap_load_case("map 0, 16, 0, 0", map, 1'b1, 4'b0010);
        for (int s = 0; s < 16; s++)
            mission_write_case("map 0, 16, 0, 0", s, POST_PLUS, s < 15 ? 4'b0110 : 4'b0100);

        // pre unused
        map = signed_map(0, 12, -3, -1);
        tap_load_case("map 0, 12, -3, -1", map, 1'b1, 4'b1110);
    endtask

    // One slice rewritten in mission. Its enable and the final muxes follow
    // one clock after the register, as in the tap load.
    task automatic mission_write_case(input string tag, input int slice, input logic [2:0] code,
                                      input logic [3:0] taps);
        logic [3:0] previous;

        previous = mux_on;
        write_register(TAP + 8'(slice), 16'(code));
        check(mux_on == previous, $sformatf("%s: final muxes %04b in the cycle of the write to slice %0d, were %04b",
                                            tag, mux_on, slice, previous));
        @(negedge clk125);
        check(sel[8 * slice +: 8] == 8'b1 << code,
              $sformatf("%s: slice %0d written %0d in mission enables %08b", tag, slice, code, sel[8 * slice +: 8]));
        check(mux_on == taps, $sformatf("%s: slice %0d written %0d in mission, final muxes %04b, expected %04b",
                                        tag, slice, code, mux_on, taps));
        check(dut.state == S_MISSION, $sformatf("%s: write to slice %0d left mission", tag, slice));
    endtask

    // -------------------------------------------------------------------------
    // Time-outs
    // -------------------------------------------------------------------------

    task automatic timeout_case(input int step, input string tag);
        logic [2:0]  state;
        logic [15:0] value;
        logic [9:0]  expected_status;
        logic [15:0] limit;
        logic        mux_seen = 1'b0;

        limit = step == 0 ? timeout_reset(0) : step == 3 ? 16'd20 : 16'd100 + 16'(step);
        nominal_models();
        if (step == 0) begin
            // no 250 MHz clock, so the gearbox never aligns
            i_ref        = 0.0;
            @(negedge clk125) reset_n = 1'b0;
            clk250_on    = 1'b0;
            repeat (3) @(negedge clk125);
            reset_n = 1'b1;
        end else begin
            restart();
            write_register(TIMEOUT + 8'(step), limit);
        end
        // a post2 code in the map, and a settle count of 32 beyond the time-out of 20
        if (step == 3) begin
            write_register(TAP + 8'd9, 16'(POST2_MINUS));
            read_register(SETTLE, value);
            check(value > limit, $sformatf("settle count %0d is within the tap load time-out", value));
        end
        if (step == 4)
            write_register(PRBS_WORDS, 16'd200);
        if (step != 1)
            i_ref = I_REFERENCE;
        fork
            settle(state, 20000);
            forever @(negedge clk125) mux_seen |= mux_on != '0;
        join_any
        disable fork;
        clk250_on = 1'b1;

        check(state == S_FAILED, $sformatf("%s time-out ends in state %0d", tag, state));
        expected_status = '0;
        expected_status[B_FAILED] = 1'b1;
        expected_status[B_TIMEOUT + step] = 1'b1;
        check_status(expected_status, {tag, " time-out"});
        read_register(CYCLES + 8'(step), value);
        check(value == limit, $sformatf("%s time-out after %0d cycles, set to %0d", tag, value, limit));
        check(sel == '0, {tag, " time-out leaves predriver enables on"});
        check(mux_on == '0, {tag, " time-out leaves final muxes on"});

        // the tap load and self-check run with the muxes on, which the failed state must undo
        check(mux_seen == (step >= 3), $sformatf("%s time-out: final muxes on before it %0d, expected %0d",
                                                  tag, mux_seen, step >= 3));
    endtask

    // one cycle short of the step fails, the exact count passes
    task automatic timeout_edge_case();
        logic [2:0]  state;
        logic [15:0] value;
        logic [15:0] needed;

        nominal_models();
        restart();
        i_ref = I_REFERENCE;
        settle(state, 20000);
        read_register(CYCLES + 8'd4, needed);

        restart();
        write_register(TIMEOUT + 8'd4, needed);
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_FAILED, $sformatf("PRBS step of %0d cycles passes a time-out of %0d", needed, needed));

        restart();
        write_register(TIMEOUT + 8'd4, needed + 16'd1);
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_MISSION, $sformatf("PRBS step of %0d cycles fails a time-out of %0d", needed, needed + 1));
        read_register(CYCLES + 8'd4, value);
        check(value == needed, $sformatf("PRBS step took %0d cycles, then %0d", needed, value));
    endtask

    // -------------------------------------------------------------------------
    // Bias wait against the bias cell's flag
    // -------------------------------------------------------------------------

    int bias_fail_flagged = 0;

    // A reference that never sets the flag ends the bias wait at its reset
    // time-out, before the trim step has driven the DAC or the comparator.
    task automatic bias_absent_case(input real current, input string tag);
        logic [2:0]  state;
        logic [15:0] value;
        logic [9:0]  expected_status;
        logic        trim_entered = 1'b0;

        nominal_models();
        restart();
        i_ref = current;
        fork
            settle(state, 20000);
            forever @(negedge clk125) trim_entered |= dut.trim_run;
        join_any
        disable fork;

        check(bias_ready === 1'b0, {tag, " sets the bias flag"});
        check(state == S_FAILED, $sformatf("%s ends in state %0d, expected failed", tag, state));
        expected_status = '0;
        expected_status[B_FAILED]        = 1'b1;
        expected_status[B_TIMEOUT + 1]   = 1'b1;
        check_status(expected_status, tag);
        read_register(CYCLES + 8'd1, value);
        check(value == timeout_reset(1), $sformatf("%s bias wait ended after %0d cycles", tag, value));
        check(!trim_entered, {tag, " entered the trim step"});
        check(trim == 6'd32 && sel == '0, {tag, " drove the DAC or the predriver enables"});
        check(mux_on == '0, {tag, " switched final muxes on"});
        read_register(STATUS, value);
        if (state == S_FAILED && value[B_FAILED] && value[B_TIMEOUT + 1] && !trim_entered)
            bias_fail_flagged++;
    endtask

    task automatic bias_cases();
        logic [2:0]  state;
        logic [15:0] value;
        int          late;

        bias_absent_case(0.0, "no reference");
        bias_absent_case(30e-6, "reference of 30 uA");

        // a reference that arrives late but inside the time-out
        late = 2000;
        nominal_models();
        restart();
        repeat (late) @(posedge clk125);
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_MISSION, $sformatf("late reference ends in state %0d", state));
        read_register(CYCLES + 8'd1, value);
        check(value >= late && value <= late + 20,
              $sformatf("bias wait took %0d cycles for a reference after %0d", value, late));
    endtask

    // -------------------------------------------------------------------------
    // PRBS checker
    // -------------------------------------------------------------------------

    task automatic prbs_cases();
        logic [2:0]  state;
        logic [15:0] value;
        logic [9:0]  expected_status;
        logic        reached;

        // clean run in mission, checker still on
        nominal_models();
        restart();
        write_register(CONTROL, 16'h0001);
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_MISSION, "PRBS mission case did not reach mission");
        repeat (500) @(posedge clk125);
        read_register(PRBS_ERRORS, value);
        check(value == 16'h0000, $sformatf("clean PRBS counted %0d errors", value));
        check(dut.words_compared > 500, "checker compared too few words in mission");

        // one inserted error counts once, twice counts twice, mission holds
        write_register(CONTROL, 16'h0003);
        repeat (20) @(posedge clk125);
        read_register(PRBS_ERRORS, value);
        check(value == 16'd1, $sformatf("one inserted error counted %0d times", value));
        write_register(CONTROL, 16'h0003);
        repeat (20) @(posedge clk125);
        read_register(PRBS_ERRORS, value);
        check(value == 16'd2, $sformatf("two inserted errors counted as %0d", value));
        read_register(STATE, value);
        check(value[2:0] == S_MISSION, "an error in mission left mission");
        expected_status = '0;
        expected_status[B_MISSION] = 1'b1;
        expected_status[B_PRBS]    = 1'b1;
        check_status(expected_status, "mission PRBS error");

        // an error during the self-check fails the sequencer
        restart();
        write_register(PRBS_WORDS, 16'd400);
        i_ref = I_REFERENCE;
        wait_state(S_PRBS_CHECK, 20000, reached);
        check(reached, "PRBS self-check never entered");
        repeat (40) @(negedge clk125);
        write_register(CONTROL, 16'h0002);
        settle(state, 20000);
        check(state == S_FAILED, $sformatf("self-check error ends in state %0d", state));
        expected_status = '0;
        expected_status[B_FAILED] = 1'b1;
        expected_status[B_PRBS]   = 1'b1;
        check_status(expected_status, "self-check PRBS error");
        read_register(PRBS_ERRORS, value);
        check(value == 16'd1, $sformatf("self-check error counted %0d times", value));
    endtask

    // -------------------------------------------------------------------------
    // Line streams against the lane's sources
    // -------------------------------------------------------------------------

    localparam int LINE_BITS = 128;         // 1024 symbols
    localparam int LATENCY   = 7;           // clk250 edges from the self-check's start

    logic [0:LINE_BITS-1] reference [16];
    logic [127:0]         captured [LINE_BITS / 8 + LATENCY];
    int line_bits_compared = 0;
    int line_bit_errors    = 0;
    logic capture_armed    = 1'b0;
    int   captured_words   = -1;

    // Word 0 is read at the clk250 edge that coincides with the clk125 edge
    // entering the self-check, so the first symbols arrive at word LATENCY.
    always @(posedge clk250) begin
        #0.5;
        if (captured_words < 0 && capture_armed && dut.state == S_PRBS_CHECK)
            captured_words = 0;
        if (captured_words >= 0 && captured_words < LINE_BITS / 8 + LATENCY) begin
            captured[captured_words] = lines;
            captured_words++;
        end
    end

    task automatic line_cases();
        string       path;
        logic        reached;
        logic [2:0]  state;
        int          errors;

        if (!$value$plusargs("lines=%s", path))
            $fatal(1, "logic_bench: +lines=<file> is required");
        for (int j = 0; j < 16; j++)
            reference[j] = 'x;
        $readmemb(path, reference);
        for (int j = 0; j < 16; j++)
            check(!$isunknown(reference[j]), $sformatf("line %0d missing from %s", j, path));

        // capture each 250 MHz word from the clk125 edge that enters the self-check
        nominal_models();
        restart();
        capture_armed = 1'b1;
        i_ref         = I_REFERENCE;
        wait_state(S_PRBS_CHECK, 20000, reached);
        check(reached, "PRBS self-check never entered for the line streams");
        repeat (LINE_BITS / 8 + LATENCY + 4) @(posedge clk250);
        check(captured_words == LINE_BITS / 8 + LATENCY, "line words not captured");
        capture_armed = 1'b0;

        for (int j = 0; j < 16; j++) begin
            errors = 0;
            for (int b = 0; b < LINE_BITS; b++) begin
                line_bits_compared++;
                if (captured[LATENCY + b / 8][8 * j + b % 8] !== reference[j][b])
                    errors++;
            end
            line_bit_errors += errors;
            check(errors == 0, $sformatf("line %0d differs from the lane source in %0d bits", j, errors));
        end
        settle(state, 20000);
    endtask

    // -------------------------------------------------------------------------
    // Data port order
    // -------------------------------------------------------------------------

    task automatic data_cases();
        logic [2:0]   state;
        logic [127:0] first_half, second_half, expected_first, expected_second;
        logic [1:0]   gray;
        int           symbols [4] = '{0, 13, 64, 127};
        int           k, slot;

        nominal_models();
        restart();
        i_ref = I_REFERENCE;
        settle(state, 20000);
        check(state == S_MISSION, "data port case did not reach mission");

        // one symbol set at a time, Gray 01, 11 and 10, every other symbol 00
        for (int n = 0; n < 4; n++)
            for (int value = 1; value < 4; value++) begin
                k    = symbols[n];
                gray = value == 1 ? 2'b01 : value == 2 ? 2'b11 : 2'b10;
                @(negedge clk125);
                data = '0;
                data[2 * k +: 2] = gray;
                repeat (6) @(posedge clk125);

                // the half read at the clk250 edge midway through clk125 comes first
                do begin
                    @(posedge clk250);
                    #0.5;
                end while (clk125 !== 1'b0);
                first_half = lines;
                @(posedge clk250); #0.5 second_half = lines;

                expected_first  = '0;
                expected_second = '0;
                slot = k % 64;
                if (k < 64) begin
                    expected_first[8 * (slot % 8) + slot / 8]       = gray[1];
                    expected_first[8 * (8 + slot % 8) + slot / 8]   = gray[1] ^ gray[0];
                end else begin
                    expected_second[8 * (slot % 8) + slot / 8]      = gray[1];
                    expected_second[8 * (8 + slot % 8) + slot / 8]  = gray[1] ^ gray[0];
                end
                check(first_half == expected_first,
                      $sformatf("symbol %0d Gray %02b, first half word wrong", k, gray));
                check(second_half == expected_second,
                      $sformatf("symbol %0d Gray %02b, second half word wrong", k, gray));
            end
        data = '0;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        register_cases();
        trim_cases();
        tap_cases();
        for (int step = 0; step < 5; step++)
            timeout_case(step, step == 0 ? "reset" : step == 1 ? "bias wait" : step == 2 ? "trim"
                                : step == 3 ? "tap load" : "PRBS self-check");
        timeout_edge_case();
        bias_cases();
        prbs_cases();
        line_cases();
        data_cases();

        $display("line_bits_compared = %0d", line_bits_compared);
        $display("line_bit_errors = %0d", line_bit_errors);
        $display("trim_fail_flagged = %0d", trim_fail_flagged);
        $display("bias_fail_flagged = %0d", bias_fail_flagged);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
