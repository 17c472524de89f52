// Bench that does not compile.
module tb_word_order;
    initial begin
        $display("never")
    end
endmodule
