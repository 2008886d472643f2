// =============================================================================
// regs.sv  control and status registers, 125 MHz port
// =============================================================================

`timescale 1ns / 1ps

module regs (
    input  logic         clk,
    input  logic         reset,

    // register port
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    input  logic         write_enable,
    output logic [15:0]  read_data,

    // control
    output logic         mission_prbs,
    output logic         insert_error,
    output logic [7:0]   settle_cycles,
    output logic [15:0]  prbs_words,
    output logic [15:0]  timeout [5],

    // predriver enables and trim DAC
    input  logic         taps_on,
    input  logic         trim_active,
    input  logic [5:0]   trim_step,
    output logic [127:0] sel,
    output logic [3:0]   mux_on,
    output logic [5:0]   trim,

    // from the sequencer and trim loop
    input  logic [2:0]   state,
    input  logic [9:0]   status_set,
    input  logic         trim_write,
    input  logic [5:0]   trim_found,
    input  logic [14:0]  flip_codes,
    input  logic         cycles_write,
    input  logic [2:0]   cycles_step,
    input  logic [15:0]  cycles_used,

    // from the checker
    input  logic [15:0]  prbs_error_count,
    input  logic         prbs_error_seen
);

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------

    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] STATUS      = 8'h01;
    localparam logic [7:0] STATE       = 8'h02;
    localparam logic [7:0] TRIM_CODE   = 8'h03;
    localparam logic [7:0] FLIP_CODES  = 8'h04;
    localparam logic [7:0] SETTLE      = 8'h05;
    localparam logic [7:0] PRBS_WORDS  = 8'h06;
    localparam logic [7:0] PRBS_ERRORS = 8'h07;
    localparam logic [7:0] TIMEOUT     = 8'h08;   // 0x08 to 0x0C, one a step
    localparam logic [7:0] CYCLES      = 8'h10;   // 0x10 to 0x14, one a step
    localparam logic [7:0] TAP         = 8'h20;   // 0x20 to 0x2F, one a slice

    // -------------------------------------------------------------------------
    // Reset values
    // -------------------------------------------------------------------------

    localparam logic [5:0]  TRIM_RESET   = 6'd32;
    localparam logic [7:0]  SETTLE_RESET = 8'd32;
    localparam logic [15:0] WORDS_RESET  = 16'd64;
    localparam logic [2:0]  TAP_RESET    = 3'b010;     // main, plus
    localparam logic [79:0] TIMEOUT_RESET = {
        16'd1024,       // PRBS self-check
        16'd256,        // tap load
        16'd8192,       // trim
        16'd4096,       // bias wait
        16'd256         // reset
    };

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [9:0]  status;
    logic [15:0] cycles [5];
    logic [47:0] tap_map;
    logic [5:0]  trim_code;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            mission_prbs  <= 1'b0;
            insert_error  <= 1'b0;
            settle_cycles <= SETTLE_RESET;
            prbs_words    <= WORDS_RESET;
            trim_code     <= TRIM_RESET;
            status        <= '0;
            for (int n = 0; n < 5; n++) begin
                timeout[n] <= TIMEOUT_RESET[16 * n +: 16];
                cycles[n]  <= '0;
            end
            for (int s = 0; s < 16; s++)
                tap_map[3 * s +: 3] <= TAP_RESET;
        end else begin
            insert_error <= 1'b0;

            // software writes
            if (write_enable) begin
                if (address == CONTROL) begin
                    mission_prbs <= write_data[0];
                    insert_error <= write_data[1];
                end
                if (address == TRIM_CODE)
                    trim_code <= write_data[5:0];
                if (address == SETTLE)
                    settle_cycles <= write_data[7:0];
                if (address == PRBS_WORDS)
                    prbs_words <= write_data;
                for (int n = 0; n < 5; n++)
                    if (address == TIMEOUT + 8'(n))
                        timeout[n] <= write_data;
                for (int s = 0; s < 16; s++)
                    if (address == TAP + 8'(s))
                        tap_map[3 * s +: 3] <= write_data[2:0];
            end

            // sequencer writes, which win over software
            if (trim_write)
                trim_code <= trim_found;
            if (cycles_write && cycles_step < 3'd5)
                cycles[cycles_step] <= cycles_used;

            // sticky status, cleared only by reset
            status <= status | status_set;
            if (prbs_error_seen)
                status[4] <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Switch matrix and DAC outputs
    // -------------------------------------------------------------------------

    // taps that at least one slice uses
    logic [3:0] taps_used;

    always_comb begin
        taps_used = '0;
        for (int t = 0; t < 4; t++)
            for (int s = 0; s < 16; s++)
                taps_used[t] |= tap_map[3 * s + 1 +: 2] == 2'(t);
    end

    // Slice s holds {tap, sign} with tap 0 pre, 1 main, 2 post, 3 post2 and
    // sign 1 for minus, so its code is the enable index k = 2 tap + sign.
    // The final muxes of a tap that no slice uses are switched off.
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            sel    <= '0;
            mux_on <= '0;
            trim   <= TRIM_RESET;
        end else begin
            for (int s = 0; s < 16; s++)
                for (int k = 0; k < 8; k++)
                    sel[8 * s + k] <= taps_on && tap_map[3 * s +: 3] == 3'(k);
            mux_on <= taps_on ? taps_used : '0;
            trim   <= trim_active ? trim_step : trim_code;
        end

    // -------------------------------------------------------------------------
    // Read port, one clock of latency
    // -------------------------------------------------------------------------

    logic [15:0] read_value;

    always_comb begin
        read_value = '0;
        case (address)
            CONTROL:     read_value = {15'b0, mission_prbs};
            STATUS:      read_value = {6'b0, status};
            STATE:       read_value = {13'b0, state};
            TRIM_CODE:   read_value = {10'b0, trim_code};
            FLIP_CODES:  read_value = {1'b0, flip_codes};
            SETTLE:      read_value = {8'b0, settle_cycles};
            PRBS_WORDS:  read_value = prbs_words;
            PRBS_ERRORS: read_value = prbs_error_count;
            default: ;
        endcase
        for (int n = 0; n < 5; n++) begin
            if (address == TIMEOUT + 8'(n))
                read_value = timeout[n];
            if (address == CYCLES + 8'(n))
                read_value = cycles[n];
        end
        for (int s = 0; s < 16; s++)
            if (address == TAP + 8'(s))
                read_value = {13'b0, tap_map[3 * s +: 3]};
    end

    always_ff @(posedge clk or posedge reset)
        if (reset)
            read_data <= '0;
        else
            read_data <= read_value;

endmodule
