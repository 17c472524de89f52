// 16:8 gearbox that sends each word low byte first and makes the word clock.
`timescale 1ps/1ps

module tx_gearbox (
    input  logic        ck312,
    input  logic        rst_n,
    input  logic [15:0] word,          // launched on the rising word clock
    output logic        word_clock,    // ck312 halved
    output logic        word_phase,    // the word clock level from a flop of its own
    output logic [7:0]  d              // one byte a ck312 period
);

    logic [7:0] high_byte;
    logic       divider;
    logic       select;             // high while the word clock is high

    // WORD CLOCK
    // Reset leaves the word clock high, so the first ck312 edge after reset
    // takes the seed word and the word clock rises only after both its bytes.
    // word_phase toggles beside the divider in a flop of its own, so that the half-period
    // path into tx_calck starts at a lightly loaded flop and not on the divider's net.
    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n) begin
            divider    <= 1'b1;
            word_phase <= 1'b1;
        end else begin
            divider    <= ~divider;
            word_phase <= ~word_phase;
        end
    end

    // The layout flow puts its generated clock on a named kit buffer behind the divider,
    // because the clock tree builder fails on one defined at a register's own output. The byte
    // select reads the divider through a buffer of its own, so that the clock path stays short.
`ifdef TX_FLOW
    sg13g2_buf_4 word_clock_buffer (.A(divider), .X(word_clock));
    sg13g2_buf_4 select_buffer (.A(divider), .X(select));
`else
    assign word_clock = divider;
    assign select     = divider;
`endif

    // BYTE SELECT
    // The word is taken on the edge where the word clock falls, a whole ck312
    // period after it was launched, to keep the crossing clear of hold races.
    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n) begin
            d         <= '0;
            high_byte <= '0;
        end else if (select) begin
            d         <= word[7:0];
            high_byte <= word[15:8];
        end else begin
            d <= high_byte;
        end
    end

endmodule
