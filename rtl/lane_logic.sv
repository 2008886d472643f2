// =============================================================================
// lane_logic.sv  transmitter logic top level
// =============================================================================

`timescale 1ns / 1ps

module lane_logic (
    input  logic         clk125,
    input  logic         clk250,
    input  logic         reset_n,

    // data
    input  logic [255:0] data,
    output logic [127:0] lines,

    // register port
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    input  logic         write_enable,
    output logic [15:0]  read_data,

    // analog
    input  logic         bias_ready,
    input  logic         comparator_q,
    output logic         comparator_clock,
    output logic         comparator_swap,
    output logic         replica_msb,
    output logic         replica_lsb,
    output logic [5:0]   trim,
    output logic [127:0] sel,
    output logic [3:0]   mux_on
);

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    // asynchronous assertion, release through two flops in each domain
    logic [1:0] release125;
    logic [1:0] release250;
    logic       reset125;
    logic       reset250;

    always_ff @(posedge clk125 or negedge reset_n)
        if (!reset_n)
            release125 <= '0;
        else
            release125 <= {release125[0], 1'b1};

    always_ff @(posedge clk250 or negedge reset_n)
        if (!reset_n)
            release250 <= '0;
        else
            release250 <= {release250[0], 1'b1};

    assign reset125 = !release125[1];
    assign reset250 = !release250[1];

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------

    logic        mission_prbs;
    logic        insert_error;
    logic [7:0]  settle_cycles;
    logic [15:0] prbs_words;
    logic [15:0] timeout [5];

    logic [2:0]  state;
    logic        trim_run;
    logic        taps_on;
    logic        prbs_run;
    logic        trim_write;
    logic [9:0]  status_set;
    logic        cycles_write;
    logic [2:0]  cycles_step;
    logic [15:0] cycles_used;

    logic        trim_done;
    logic        trim_failed;
    logic [5:0]  trim_step;
    logic [5:0]  trim_found;
    logic [5:0]  flip_normal;
    logic [5:0]  flip_swapped;
    logic        normal_found;
    logic        swapped_found;

    logic [255:0] prbs_word;
    logic         prbs_valid;
    logic [15:0]  prbs_error_count;
    logic         prbs_error_seen;
    logic [15:0]  words_compared;
    logic         aligned;
    logic [255:0] source;
    logic         source_prbs;

    regs registers (
        .clk              (clk125),
        .reset            (reset125),
        .address          (address),
        .write_data       (write_data),
        .write_enable     (write_enable),
        .read_data        (read_data),
        .mission_prbs     (mission_prbs),
        .insert_error     (insert_error),
        .settle_cycles    (settle_cycles),
        .prbs_words       (prbs_words),
        .timeout          (timeout),
        .taps_on          (taps_on),
        .trim_active      (trim_run),
        .trim_step        (trim_step),
        .sel              (sel),
        .mux_on           (mux_on),
        .trim             (trim),
        .state            (state),
        .status_set       (status_set),
        .trim_write       (trim_write),
        .trim_found       (trim_found),
        .flip_codes       ({swapped_found, flip_swapped, 1'b0, normal_found, flip_normal}),
        .cycles_write     (cycles_write),
        .cycles_step      (cycles_step),
        .cycles_used      (cycles_used),
        .prbs_error_count (prbs_error_count),
        .prbs_error_seen  (prbs_error_seen)
    );

    sequencer steps (
        .clk             (clk125),
        .reset           (reset125),
        .gearbox_aligned (aligned),
        .bias_ready      (bias_ready),
        .trim_done       (trim_done),
        .trim_failed     (trim_failed),
        .trim_found      (trim_found),
        .settle_cycles   (settle_cycles),
        .prbs_words      (prbs_words),
        .words_compared  (words_compared),
        .prbs_error      (prbs_error_seen),
        .mission_prbs    (mission_prbs),
        .timeout         (timeout),
        .state           (state),
        .trim_run        (trim_run),
        .taps_on         (taps_on),
        .prbs_run        (prbs_run),
        .trim_write      (trim_write),
        .status_set      (status_set),
        .cycles_write    (cycles_write),
        .cycles_step     (cycles_step),
        .cycles_used     (cycles_used)
    );

    trim_loop trim_search (
        .clk              (clk125),
        .reset            (reset125),
        .run              (trim_run),
        .settle_cycles    (settle_cycles),
        .comparator_q     (comparator_q),
        .comparator_clock (comparator_clock),
        .swap             (comparator_swap),
        .replica_msb      (replica_msb),
        .replica_lsb      (replica_lsb),
        .code             (trim_step),
        .done             (trim_done),
        .failed           (trim_failed),
        .trim_found       (trim_found),
        .flip_normal      (flip_normal),
        .flip_swapped     (flip_swapped),
        .normal_found     (normal_found),
        .swapped_found    (swapped_found)
    );

    // -------------------------------------------------------------------------
    // Data path
    // -------------------------------------------------------------------------

    prbs pattern (
        .clk            (clk125),
        .reset          (reset125),
        .run            (prbs_run),
        .insert_error   (insert_error),
        .word           (prbs_word),
        .word_valid     (prbs_valid),
        .check_word     (source),
        .check_valid    (source_prbs),
        .error_count    (prbs_error_count),
        .error_seen     (prbs_error_seen),
        .words_compared (words_compared)
    );

    // Gray symbols, g1 at bit 2k + 1, from the port or the generator
    always_ff @(posedge clk125 or posedge reset125)
        if (reset125) begin
            source      <= '0;
            source_prbs <= 1'b0;
        end else begin
            source      <= prbs_valid ? prbs_word : data;
            source_prbs <= prbs_valid;
        end

    // binary weights, MSB = g1 and LSB = g1 xor g0
    logic [255:0] weights;

    always_comb
        for (int k = 0; k < 128; k++) begin
            weights[2 * k + 1] = source[2 * k + 1];
            weights[2 * k]     = source[2 * k + 1] ^ source[2 * k];
        end

    gearbox serialiser (
        .clk125   (clk125),
        .reset125 (reset125),
        .clk250   (clk250),
        .reset250 (reset250),
        .symbols  (weights),
        .lines    (lines),
        .aligned  (aligned)
    );

endmodule
