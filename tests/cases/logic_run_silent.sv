// TEST INPUT: a bench that compiles and finishes without printing the codes (tests/test_logic_run.py).
`timescale 1ps/1ps
module tb_logic_run_silent;
    initial begin
        $display("zpd = 12");
        $finish;
    end
endmodule
