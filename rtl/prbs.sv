// =============================================================================
// prbs.sv  PRBS7 PAM4 symbol generator and checker
// =============================================================================

`timescale 1ns / 1ps

module prbs (
    input  logic         clk,
    input  logic         reset,

    // generator
    input  logic         run,
    input  logic         insert_error,
    output logic [255:0] word,
    output logic         word_valid,

    // checker
    input  logic [255:0] check_word,
    input  logic         check_valid,
    output logic [15:0]  error_count,
    output logic         error_seen,
    output logic [15:0]  words_compared
);

    localparam logic [6:0] SEED = 7'h7F;

    // -------------------------------------------------------------------------
    // x^7 + x^6 + 1, 256 bits a clock
    // -------------------------------------------------------------------------

    // Sequence bit n lands on word bit n ^ 1, so symbol k holds g1 at bit
    // 2k + 1 and g0 at bit 2k, as the gearbox expects.
    function automatic logic [255:0] sequence_word(input logic [6:0] state);
        logic [6:0]   s;
        logic         bit_new;
        logic [255:0] result;
        s = state;
        for (int n = 0; n < 256; n++) begin
            bit_new        = s[6] ^ s[5];
            s              = {s[5:0], bit_new};
            result[n ^ 1]  = bit_new;
        end
        return result;
    endfunction

    // state after a word: its last seven sequence bits, newest in bit 0
    function automatic logic [6:0] last_state(input logic [255:0] symbols);
        logic [6:0] s;
        for (int n = 249; n < 256; n++)
            s[255 - n] = symbols[n ^ 1];
        return s;
    endfunction

    // -------------------------------------------------------------------------
    // Generator
    // -------------------------------------------------------------------------

    logic [6:0]   state;
    logic         insert_pending;
    logic [255:0] next_word;

    assign next_word = sequence_word(state);

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            state          <= SEED;
            word           <= '0;
            word_valid     <= 1'b0;
            insert_pending <= 1'b0;
        end else begin
            if (insert_error)
                insert_pending <= 1'b1;
            if (run) begin
                state      <= last_state(next_word);
                word       <= next_word ^ {255'b0, insert_pending};
                word_valid <= 1'b1;
                if (insert_pending)
                    insert_pending <= insert_error;
            end else begin
                state      <= SEED;
                word       <= '0;
                word_valid <= 1'b0;
            end
        end

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------

    // The first valid word seeds the checker, which then runs on its own
    // state, so one wrong symbol counts once. The count of wrong symbols is
    // registered before it is added, because the compare, the count over 128
    // symbols and the saturating sum do not fit one clk125 period at the slow
    // corner. Words are counted as compared in the same later clock, so the
    // sequencer never sees a word compared before its errors are counted.
    logic [6:0]   check_state;
    logic         locked;
    logic [255:0] expected;
    logic [127:0] symbol_wrong;
    logic [7:0]   wrong_count;
    logic [7:0]   wrong_held;
    logic         held_valid;

    assign expected = sequence_word(check_state);

    always_comb begin
        wrong_count = '0;
        for (int k = 0; k < 128; k++) begin
            symbol_wrong[k] = check_word[2 * k +: 2] != expected[2 * k +: 2];
            wrong_count     = wrong_count + 8'(symbol_wrong[k]);
        end
    end

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            check_state    <= SEED;
            locked         <= 1'b0;
            wrong_held     <= '0;
            held_valid     <= 1'b0;
            error_count    <= '0;
            error_seen     <= 1'b0;
            words_compared <= '0;
        end else begin
            held_valid <= 1'b0;

            // compare
            if (!check_valid) begin
                locked         <= 1'b0;
            end else if (!locked) begin
                locked         <= 1'b1;
                check_state    <= last_state(check_word);
                words_compared <= '0;
            end else begin
                check_state    <= last_state(expected);
                wrong_held     <= wrong_count;
                held_valid     <= 1'b1;
            end

            // count
            if (held_valid) begin
                if (words_compared != 16'hFFFF)
                    words_compared <= words_compared + 16'd1;
                if (wrong_held != 0) begin
                    error_seen  <= 1'b1;
                    error_count <= (17'(error_count) + 17'(wrong_held) > 17'hFFFF)
                                 ? 16'hFFFF : error_count + 16'(wrong_held);
                end
            end
        end

endmodule
