// Bench that writes one byte whatever count is asked for.
module tb_word_order;
    integer file;
    string  path;
    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "missing +out");
        file = $fopen(path, "w");
        $fdisplay(file, "00");
        $fclose(file);
        $finish;
    end
endmodule
