// PRBS7 and PRBS15 word generator with a self-synchronising checker.
`timescale 1ps/1ps

module tx_prbs (
    input  logic        clk,            // word clock
    input  logic        rst_n,
    input  logic        pattern,        // 0 PRBS7, 1 PRBS15
    input  logic [14:0] seed,           // PRBS7 uses seed[6:0]
    output logic [15:0] word,           // bit 0 first on the line
    input  logic [15:0] check_word,
    input  logic        check_clear,
    output logic        check_lock,
    output logic [15:0] error_count
);

    localparam int LOCK_WORDS = 4;      // clean words before lock
    localparam int LOSS_WORDS = 4;      // bad words before loss of lock
    localparam int LOSS_BITS  = 4;      // bit errors that make a word bad

    // SEQUENCE STEP
    // The state holds the next 15 (or 7) bits in line order, state[0] first.
    // Extending it by the recurrence s[n] = s[n-N] ^ s[n-N+1] gives the word
    // and the state of the next word.
    function automatic logic [30:0] extend(input logic [14:0] state, input logic long_pattern);
        logic [30:0] long_bits;
        logic [30:0] short_bits;
        long_bits  = {16'd0, state};
        short_bits = {24'd0, state[6:0]};
        for (int n = 15; n < 31; n++)
            long_bits[n] = long_bits[n-15] ^ long_bits[n-14];
        for (int n = 7; n < 23; n++)
            short_bits[n] = short_bits[n-7] ^ short_bits[n-6];
        extend = long_pattern ? long_bits : short_bits;
    endfunction

    function automatic logic [14:0] next_state(input logic [30:0] bits, input logic long_pattern);
        next_state = long_pattern ? bits[30:16] : {8'd0, bits[22:16]};
    endfunction

    // Summed as a tree, so that the error count closes within a word clock at the slow corner
    function automatic logic [4:0] popcount(input logic [15:0] value);
        logic [15:0] pairs;             // eight 2-bit sums
        logic [11:0] quads;             // four 3-bit sums
        logic [7:0]  octets;            // two 4-bit sums
        for (int i = 0; i < 8; i++)
            pairs[2*i +: 2] = 2'(value[2*i]) + 2'(value[2*i+1]);
        for (int i = 0; i < 4; i++)
            quads[3*i +: 3] = 3'(pairs[4*i +: 2]) + 3'(pairs[4*i+2 +: 2]);
        for (int i = 0; i < 2; i++)
            octets[4*i +: 4] = 4'(quads[6*i +: 3]) + 4'(quads[6*i+3 +: 3]);
        popcount = 5'(octets[3:0]) + 5'(octets[7:4]);
    endfunction

    // GENERATOR
    // An all-zero seed would lock the register at zero, so it is replaced by all ones.
    logic [14:0] seed_used;
    logic [14:0] state;
    logic        seeded;
    logic [14:0] current;
    logic [30:0] generated;

    assign seed_used = pattern ? ((seed == 15'd0) ? 15'h7fff : seed)
                               : ((seed[6:0] == 7'd0) ? 15'h007f : {8'd0, seed[6:0]});

    // Until the first word clock after reset the seed itself is the state,
    // so the first word is valid during reset without an asynchronous load.
    assign current   = seeded ? state : seed_used;
    assign generated = extend(current, pattern);
    assign word      = generated[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= '0;
            seeded <= 1'b0;
        end else begin
            state  <= next_state(generated, pattern);
            seeded <= 1'b1;
        end
    end

    // CHECKER
    logic [14:0] expect_state;
    logic [30:0] expect_run;
    logic [30:0] received_run;
    logic [15:0] mismatch;
    logic [4:0]  bit_errors;
    logic [2:0]  good_words;
    logic [2:0]  bad_words;
    logic [16:0] error_sum;

    assign expect_run   = extend(expect_state, pattern);
    assign received_run = extend(pattern ? check_word[14:0] : {8'd0, check_word[6:0]}, pattern);
    assign mismatch     = check_word ^ expect_run[15:0];
    assign bit_errors   = popcount(mismatch);
    assign error_sum    = {1'b0, error_count} + 17'(bit_errors);

    // While hunting, each word reseeds the local copy and the next word is
    // compared in full, so lock needs LOCK_WORDS clean words in a row.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expect_state <= '0;
            check_lock   <= 1'b0;
            good_words   <= '0;
            bad_words    <= '0;
            error_count  <= '0;
        end else begin
            if (!check_lock) begin
                bad_words <= '0;
                if (mismatch == 16'd0 && (pattern ? expect_state != 15'd0 : expect_state[6:0] != 7'd0)) begin
                    expect_state <= next_state(expect_run, pattern);
                    if (good_words == 3'(LOCK_WORDS - 1)) begin
                        check_lock <= 1'b1;
                        good_words <= '0;
                    end else begin
                        good_words <= good_words + 3'd1;
                    end
                end else begin
                    expect_state <= next_state(received_run, pattern);
                    good_words   <= '0;
                end
            end else begin
                expect_state <= next_state(expect_run, pattern);
                if (bit_errors >= 5'(LOSS_BITS)) begin
                    if (bad_words == 3'(LOSS_WORDS - 1)) begin
                        check_lock <= 1'b0;
                        bad_words  <= '0;
                    end else begin
                        bad_words <= bad_words + 3'd1;
                    end
                end else begin
                    bad_words <= '0;
                end
            end

            // Error count saturates
            if (check_clear)
                error_count <= '0;
            else if (check_lock && error_count != 16'hffff)
                error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
        end
    end

endmodule
