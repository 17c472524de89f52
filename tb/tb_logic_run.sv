// tx_logic from reset to ready around the loop model; prints the codes and the static pins.
// Run by benches/logic_run.py (calibrate and slice_codes).
`timescale 1ps/1ps

// Plusargs: +figures=PATH (the model's figures file), +r_pd=OHM +r_pu=OHM (board resistors),
// +valid=0|1 (0: cal_valid never rises), +mode=0|1 (0 long, 1 short, written before the load).
// Prints "NAME = VALUE" lines, "pin NAME = 0|1|x" for every static pin, and "logic_run done" last.
module tb_logic_run;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz
    localparam int  MAX_WORDS   = 6000;

    logic        ck312 = 1'b0;
    logic        rst_n;
    logic [15:0] word = 16'h0000;
    logic        word_clock;
    logic [3:0]  reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [7:0]  d;
    logic [3:0]  pre2_m, pre1_m, post1_m;
    logic [4:0]  post2_m;
    logic        pre2_s, pre1_s, post1_s, post2_s;
    logic [5:0]  zpu, zpd;
    logic        oe, cal_en, cal_pu, cal_ck, cal_out, cal_valid;

    tx_logic dut (
        .ck312(ck312), .rst_n(rst_n), .word(word), .word_clock(word_clock), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .check_word(16'h0000),
        .d(d), .pre2_m(pre2_m), .pre2_s(pre2_s), .pre1_m(pre1_m), .pre1_s(pre1_s),
        .post1_m(post1_m), .post1_s(post1_s), .post2_m(post2_m), .post2_s(post2_s), .zpu(zpu),
        .zpd(zpd), .oe(oe), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck), .cal_out(cal_out),
        .cal_valid(cal_valid)
    );

    zq_loop_model model (
        .zpu(zpu), .zpd(zpd), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck),
        .cal_out(cal_out), .cal_valid(cal_valid)
    );

    always #HALF_PERIOD ck312 = ~ck312;

    integer word_clocks = 0;
    always @(posedge word_clock) if (cal_en === 1'b1) word_clocks = word_clocks + 1;

    task automatic pin(input string name, input logic value);
        $display("pin %s = %b", name, value);
    endtask

    string  path;
    real    r_pd, r_pu;
    integer valid_value, mode_value, waited;
    bit     ok;

    initial #10 rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("figures=%s", path)) $fatal(1, "FATAL missing +figures");
        if (!$value$plusargs("r_pd=%f", r_pd)) $fatal(1, "FATAL missing +r_pd");
        if (!$value$plusargs("r_pu=%f", r_pu)) $fatal(1, "FATAL missing +r_pu");
        if (!$value$plusargs("valid=%d", valid_value)) $fatal(1, "FATAL missing +valid");
        if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "FATAL missing +mode");
        model.load(path, ok);
        if (!ok) $fatal(1, "FATAL unreadable figures %s", path);
        model.r_ext_pd = r_pd;
        model.r_ext_pu = r_pu;
        model.valid_on = (valid_value != 0);

        // Release away from the clock edges
        repeat (4) @(negedge ck312);
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        // Mode, written before the load step
        @(negedge word_clock);
        reg_addr  = 4'h0;
        reg_wdata = {15'd0, mode_value[0]};
        reg_we    = 1'b1;
        @(negedge word_clock);
        reg_we = 1'b0;

        waited = 0;
        while (dut.ready !== 1'b1 && waited < MAX_WORDS) begin
            @(negedge word_clock);
            waited = waited + 1;
        end
        if (dut.ready !== 1'b1) $fatal(1, "FATAL no ready after %0d word clocks", MAX_WORDS);
        repeat (4) @(negedge word_clock);
        @(negedge ck312);

        $display("zpd = %0d", zpd);
        $display("zpu = %0d", zpu);
        $display("cal_fail = %b", dut.cal_fail);
        $display("cal_timeout = %b", dut.cal_timeout);
        $display("ready = %b", dut.ready);
        $display("word_clocks = %0d", word_clocks);
        $display("decisions = %0d", model.decisions);
        for (int k = 0; k < 4; k++) pin($sformatf("pre2_m%0d", k), pre2_m[k]);
        pin("pre2_s", pre2_s);
        for (int k = 0; k < 4; k++) pin($sformatf("pre1_m%0d", k), pre1_m[k]);
        pin("pre1_s", pre1_s);
        for (int k = 0; k < 4; k++) pin($sformatf("post1_m%0d", k), post1_m[k]);
        pin("post1_s", post1_s);
        for (int k = 0; k < 5; k++) pin($sformatf("post2_m%0d", k), post2_m[k]);
        pin("post2_s", post2_s);
        for (int k = 0; k < 6; k++) pin($sformatf("zpu%0d", k), zpu[k]);
        for (int k = 0; k < 6; k++) pin($sformatf("zpd%0d", k), zpd[k]);
        pin("oe", oe);
        pin("cal_en", cal_en);
        pin("cal_pu", cal_pu);
        pin("cal_ck", cal_ck);
        $display("logic_run done");
        $finish;
    end

endmodule
