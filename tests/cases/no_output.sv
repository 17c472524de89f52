// Bench that ends without writing its output file.
module tb_word_order;
    initial $finish;
endmodule
