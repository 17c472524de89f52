// 16:8 gearbox that sends each word low byte first and makes the word clock.
`timescale 1ps/1ps

module tx_gearbox (
    input  logic        ck312,
    input  logic        rst_n,
    input  logic [15:0] word,          // launched on the rising word clock
    output logic        word_clock,    // ck312 halved
    output logic [7:0]  d              // one byte a ck312 period
);

    logic [7:0] high_byte;

    // WORD CLOCK
    // Reset leaves the word clock high, so the first ck312 edge after reset
    // takes the seed word and the word clock rises only after both its bytes.
    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n)
            word_clock <= 1'b1;
        else
            word_clock <= ~word_clock;
    end

    // BYTE SELECT
    // The word is taken on the edge where the word clock falls, a whole ck312
    // period after it was launched, to keep the crossing clear of hold races.
    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n) begin
            d         <= '0;
            high_byte <= '0;
        end else if (word_clock) begin
            d         <= word[7:0];
            high_byte <= word[15:8];
        end else begin
            d <= high_byte;
        end
    end

endmodule
