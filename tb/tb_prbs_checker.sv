// Checker bench that feeds the generator's words back with a bit offset, a slip and flipped bits.
`timescale 1ps/1ps

module tb_prbs_checker;

    localparam time HALF_PERIOD = 3200;     // word clock at 156.25 MHz
    localparam int  MAX_WORDS   = 4096;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pattern;
    logic [14:0] seed;
    logic [15:0] word;
    logic [15:0] previous = '0;
    logic [15:0] check_word;
    logic        check_clear = 1'b0;
    logic        check_lock;
    logic [15:0] error_count;

    tx_prbs dut (
        .clk(clk), .rst_n(rst_n), .pattern(pattern), .seed(seed), .word(word),
        .check_word(check_word), .check_clear(check_clear), .check_lock(check_lock),
        .error_count(error_count)
    );

    always #HALF_PERIOD clk = ~clk;

    integer words;
    integer shift;
    integer slip_at;
    integer slip_shift;
    integer clear_at;
    integer stuck;
    integer index = 0;
    integer lock_changes = 0;
    integer first_lock = -1;
    integer pattern_value;
    integer seed_value;
    integer file;
    integer word_index;
    integer bit_index;
    integer flipped = 0;
    string  path;
    logic [15:0] masks [0:MAX_WORDS-1];
    logic [31:0] pair;
    logic        last_lock = 1'b0;

    // RECEIVED WORD
    // The line is regrouped into words offset by shift bits, or held at zero.
    assign pair       = {word, previous};
    assign check_word = stuck ? 16'd0
                      : (pair >> (16 - ((index >= slip_at) ? slip_shift : shift))) ^ masks[index];

    always @(posedge clk) previous <= word;

    // RESET
    // Reset is driven low from unknown after 10 ps, so the flops see an
    // asynchronous reset edge whatever order the time-zero processes run in.
    initial #10 rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("words=%d", words)) $fatal(1, "missing +words");
        if (!$value$plusargs("pattern=%d", pattern_value)) $fatal(1, "missing +pattern");
        if (!$value$plusargs("seed=%h", seed_value)) $fatal(1, "missing +seed");
        if (!$value$plusargs("shift=%d", shift)) shift = 0;
        if (!$value$plusargs("slip_at=%d", slip_at)) slip_at = MAX_WORDS;
        if (!$value$plusargs("slip_shift=%d", slip_shift)) slip_shift = shift;
        if (!$value$plusargs("clear_at=%d", clear_at)) clear_at = -1;
        stuck = $test$plusargs("stuck");
        if (words > MAX_WORDS) $fatal(1, "at most %0d words", MAX_WORDS);
        pattern = pattern_value[0];
        seed    = seed_value[14:0];

        // Error mask
        for (int i = 0; i < MAX_WORDS; i++) masks[i] = '0;
        if ($value$plusargs("errors=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "cannot open %s", path);
            while ($fscanf(file, "%d %d\n", word_index, bit_index) == 2) begin
                if (word_index < 0 || word_index >= words || bit_index < 0 || bit_index > 15)
                    $fatal(1, "error entry %0d %0d out of range", word_index, bit_index);
                masks[word_index][bit_index] = 1'b1;
            end
            $fclose(file);
            for (int i = 0; i < MAX_WORDS; i++)
                for (int j = 0; j < 16; j++)
                    flipped += masks[i][j];
        end

        // Reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Run
        repeat (words) begin
            @(negedge clk);
            if ((^{check_lock, error_count}) === 1'bx)
                $fatal(1, "unknown checker output at word %0d", index);
            if (check_lock !== last_lock) begin
                lock_changes++;
                if (check_lock && first_lock < 0)
                    first_lock = index;
            end
            last_lock   = check_lock;
            check_clear = (index + 1 == clear_at);
            index++;
        end
        @(negedge clk);

        $display("flipped = %0d", flipped);
        $display("first_lock = %0d", first_lock);
        $display("lock_changes = %0d", lock_changes);
        $display("check_lock = %0d", check_lock);
        $display("error_count = %0d", error_count);
        $finish;
    end

endmodule
