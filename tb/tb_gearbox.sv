// Gearbox bench that feeds numbered words and expects the bytes in counting order.
`timescale 1ps/1ps

module tb_gearbox;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz
    localparam int  BYTES = 64;

    logic       ck312 = 1'b0;
    logic       rst_n;
    logic [6:0] number;
    logic [15:0] word;
    logic       word_clock;
    logic [7:0] d;
    integer     failures = 0;

    tx_gearbox dut (.ck312(ck312), .rst_n(rst_n), .word(word), .word_clock(word_clock), .d(d));

    always #HALF_PERIOD ck312 = ~ck312;

    // WORD SOURCE
    // Word m carries byte 2m low and 2m+1 high, so the bytes must count up.
    always @(posedge word_clock or negedge rst_n) begin
        if (!rst_n)
            number <= '0;
        else
            number <= number + 7'd1;
    end
    assign word = {number, 1'b1, number, 1'b0};

    // RESET
    // Reset is driven low from unknown after 10 ps, so the flops see an
    // asynchronous reset edge whatever order the time-zero processes run in.
    initial #10 rst_n = 1'b0;

    initial begin
        repeat (4) begin
            @(negedge ck312);
            if ((^{d, word_clock}) === 1'bx)
                $fatal(1, "unknown output in reset at %0t ps", $time);
        end
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        for (int i = 0; i < BYTES; i++) begin
            @(negedge ck312);
            if ((^{d, word_clock}) === 1'bx)
                $fatal(1, "unknown output at %0t ps", $time);
            $display("byte %0d = %02h word_clock = %0b", i, d, word_clock);
            if (d !== 8'(i)) failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
