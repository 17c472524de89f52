// tx_logic from reset to ready around the loop model, and training if asked; prints codes and static pins.
// Run by benches/logic_run.py (calibrate, slice_codes and trained_codes).
`timescale 1ps/1ps

// Plusargs: +figures=PATH (the model's figures file), +r_pd=OHM +r_pu=OHM (board resistors),
// +valid=0|1 (0: cal_valid never rises), +mode=0|1 (0 long, 1 short, written before the load),
// +train=PATH (optional: train after ready against the far end's table of the mode, a line "presets"
// and one line a preset "pre2_m pre2_s pre1_m pre1_s post1_m post1_s post2_m post2_s count
// verify_count").
// Prints "NAME = VALUE" lines, "pin NAME = 0|1|x" for every static pin, and "logic_run done" last.
module tb_logic_run;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz
    localparam int  MAX_WORDS   = 6000;
    localparam int  TRAIN_WORDS = 40000;

    logic        ck312 = 1'b0;
    logic        rst_n;
    logic [15:0] word = 16'h0000;
    logic        word_clock;
    logic [4:0]  reg_addr = 5'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [7:0]  d;
    logic [3:0]  pre2_m, pre1_m, post1_m;
    logic [4:0]  post2_m;
    logic        pre2_s, pre1_s, post1_s, post2_s;
    logic [5:0]  zpu, zpd;
    logic        oe, cal_en, cal_pu, cal_ck, cal_out, cal_valid;
    logic        bc_req, bc_valid;
    logic [4:0]  bc_tag, bc_count_tag;
    logic [15:0] bc_count;
    logic [20:0] taps;

    tx_logic dut (
        .ck312(ck312), .rst_n(rst_n), .word(word), .word_clock(word_clock), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .check_word(16'h0000),
        .d(d), .pre2_m(pre2_m), .pre2_s(pre2_s), .pre1_m(pre1_m), .pre1_s(pre1_s),
        .post1_m(post1_m), .post1_s(post1_s), .post2_m(post2_m), .post2_s(post2_s), .zpu(zpu),
        .zpd(zpd), .oe(oe), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck), .cal_out(cal_out),
        .cal_valid(cal_valid), .bc_req(bc_req), .bc_tag(bc_tag), .bc_valid(bc_valid), .bc_count(bc_count),
        .bc_count_tag(bc_count_tag)
    );

    assign taps = {post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m, pre2_s, pre2_m};

    bc_far_end far_end (
        .clk(word_clock), .bc_req(bc_req), .bc_tag(bc_tag), .taps(taps), .bc_valid(bc_valid),
        .bc_count(bc_count), .bc_count_tag(bc_count_tag)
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

    string  path, table_path;
    real    r_pd, r_pu;
    integer valid_value, mode_value, waited;
    bit     ok;

    task write_reg(input logic [4:0] address, input logic [15:0] value);
        @(negedge word_clock);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge word_clock);
        reg_we = 1'b0;
    endtask

    task read_reg(input logic [4:0] address);
        @(negedge word_clock);
        reg_addr = address;
        reg_we   = 1'b0;
        @(negedge word_clock);
    endtask

    // The far end's table of the trained mode
    task read_table(input string name);
        integer fd, got, n, count, verify;
        integer m [0:3];
        integer s [0:3];
        fd = $fopen(name, "r");
        if (fd == 0) $fatal(1, "FATAL unreadable table %s", name);
        got = $fscanf(fd, " %d", n);
        if (got != 1 || n < 1 || n > 8) $fatal(1, "FATAL bad preset count in %s", name);
        far_end.clear_table();
        for (int k = 0; k < n; k++) begin
            got = $fscanf(fd, " %d %d %d %d %d %d %d %d %d %d", m[0], s[0], m[1], s[1], m[2], s[2], m[3], s[3], count,
                          verify);
            if (got != 10 || count < 0 || count > 65535 || verify < 0 || verify > 65535)
                $fatal(1, "FATAL bad line %0d in %s", k, name);
            far_end.add_entry({s[3][0], m[3][4:0], s[2][0], m[2][3:0], s[1][0], m[1][3:0], s[0][0], m[0][3:0]}, count,
                              verify);
        end
        $fclose(fd);
    endtask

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
        write_reg(5'h00, {15'd0, mode_value[0]});

        waited = 0;
        while (dut.ready !== 1'b1 && waited < MAX_WORDS) begin
            @(negedge word_clock);
            waited = waited + 1;
        end
        if (dut.ready !== 1'b1) $fatal(1, "FATAL no ready after %0d word clocks", MAX_WORDS);
        repeat (4) @(negedge word_clock);

        // Training
        if ($value$plusargs("train=%s", table_path)) begin
            read_table(table_path);
            write_reg(5'h0D, 16'h0001);
            @(negedge word_clock);
            waited = 0;
            while (dut.train_busy === 1'b1 && waited < TRAIN_WORDS) begin
                @(negedge word_clock);
                waited = waited + 1;
            end
            if (dut.train_busy !== 1'b0) $fatal(1, "FATAL training still busy after %0d word clocks", TRAIN_WORDS);
            repeat (4) @(negedge word_clock);
            read_reg(5'h0E);
            $display("train_busy = %b", reg_rdata[0]);
            $display("train_done = %b", reg_rdata[1]);
            $display("train_timeout = %b", reg_rdata[2]);
            $display("train_fail = %b", reg_rdata[3]);
            $display("train_preset = %0d", reg_rdata[6:4]);
            $display("train_stray = %b", reg_rdata[7]);
            read_reg(5'h14);
            $display("verify_kept = %0d", reg_rdata);
            read_reg(5'h15);
            $display("verify_first = %0d", reg_rdata);
            for (int k = 0; k < 8; k++) begin
                write_reg(5'h12, 16'((k << 4) | 4));
                read_reg(5'h13);
                $display("count_%0d = %0d", k, reg_rdata);
            end
            $display("far_end_requests = %0d", far_end.requests);
            $display("far_end_misses = %0d", far_end.misses);
            $display("train_word_clocks = %0d", waited);
        end
        $display("bc_req = %b", bc_req);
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
