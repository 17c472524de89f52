// Generator and gearbox bench that writes d[7:0] of every ck312 period to a file.
`timescale 1ps/1ps

module tb_word_order;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz

    logic        ck312 = 1'b0;
    logic        rst_n;
    logic        pattern;
    logic [14:0] seed;
    logic [15:0] word;
    logic        word_clock;
    logic [7:0]  d;
    logic        check_lock;
    logic [15:0] error_count;

    tx_prbs generator (
        .clk(word_clock), .rst_n(rst_n), .pattern(pattern), .seed(seed), .word(word),
        .check_word(word), .check_clear(1'b0), .check_lock(check_lock), .error_count(error_count)
    );

    tx_gearbox gearbox (
        .ck312(ck312), .rst_n(rst_n), .word(word), .word_clock(word_clock), .d(d)
    );

    always #HALF_PERIOD ck312 = ~ck312;

    // NO UNKNOWN OUTPUT
    // Outputs are checked from the first falling edge, in reset and after it.
    // The XOR reduction stands in for $isunknown, which Icarus 13 reads as
    // true inside an if condition.
    always @(negedge ck312) begin
        if ((^{d, word_clock, word, check_lock, error_count}) === 1'bx)
            $fatal(1, "unknown output at %0t ps: d %h word_clock %b word %h lock %b errors %h", $time, d, word_clock, word, check_lock, error_count);
    end

    integer count;
    integer pattern_value;
    integer seed_value;
    integer file;
    string  path;

    // RESET
    // Reset is driven low from unknown after 10 ps, so the flops see an
    // asynchronous reset edge whatever order the time-zero processes run in.
    initial #10 rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "missing +count");
        if (!$value$plusargs("pattern=%d", pattern_value)) $fatal(1, "missing +pattern");
        if (!$value$plusargs("seed=%h", seed_value)) $fatal(1, "missing +seed");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "missing +out");
        pattern = pattern_value[0];
        seed    = seed_value[14:0];
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Release away from the clock edges
        repeat (4) @(negedge ck312);
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        // One byte a period
        repeat (count) begin
            @(negedge ck312);
            $fdisplay(file, "%02h", d);
        end
        $fclose(file);

        // The checker sees the generator's own words, so it must lock clean.
        repeat (8) @(negedge word_clock);
        if (!check_lock || error_count != 0)
            $fatal(1, "checker lock %0b errors %0d on clean words", check_lock, error_count);
        $finish;
    end

endmodule
