// Reset test of tx_logic: output bits unknown after reset, from four start states.
// Run by benches/logic_bench.py.
`timescale 1ps/1ps

// Four copies of tx_logic run side by side, each with its own loop model (+figures=PATH, the
// typical corner's figures) and far end: one from Icarus's unknown start, and three whose every
// register is forced to all ones, all zeros or alternate ones and zeros before reset. Reset is
// asserted and held, released, and the sequence runs through calibration to ready, a training
// run and a read of every address and table field. Each output bit that is ever unknown from the
// first ck312 period of reset on counts once for its copy. Prints reset_unknowns_START for each
// copy, reset_unknowns (their sum) and "reset test done".

// Every register of tx_logic, forced to VALUE (a constant that is cut to each width)
`define FORCE_REGISTERS(top, value) \
    force top.regs.ctrl = value; force top.regs.long_pre2 = value; force top.regs.long_pre1 = value; \
    force top.regs.long_post1 = value; force top.regs.long_post2 = value; \
    force top.regs.short_pre2 = value; force top.regs.short_pre1 = value; \
    force top.regs.short_post1 = value; force top.regs.short_post2 = value; \
    force top.regs.zpu_reg = value; force top.regs.zpd_reg = value; force top.regs.rdata = value; \
    force top.regs.long_table = value; force top.regs.short_table = value; force top.regs.counts = value; \
    force top.regs.long_presets = value; force top.regs.short_presets = value; \
    force top.regs.long_reference = value; force top.regs.short_reference = value; \
    force top.regs.table_index = value; force top.regs.start_pending = value; \
    force top.train.state = value; force top.train.count = value; force top.train.trained_mode = value; \
    force top.train.best_count = value; force top.train.best_preset = value; force top.train.preset = value; \
    force top.train.bc_req = value; force top.train.done = value; force top.train.timeout = value; \
    force top.train.fail = value; force top.train.stray = value; force top.train.verifying = value; \
    force top.train.second = value; force top.train.verify_kept = value; force top.train.verify_first = value; \
    force top.zcal.state = value; force top.zcal.trial_bit = value; force top.zcal.end_compare = value; \
    force top.zcal.count = value; force top.zcal.zpu = value; force top.zcal.zpd = value; \
    force top.zcal.cal_pu = value; force top.zcal.busy = value; force top.zcal.done = value; \
    force top.zcal.cal_fail = value; force top.zcal.cal_timeout = value; \
    force top.seq.step = value; force top.seq.count = value; force top.seq.zcal_start = value; \
    force top.seq.cal_en = value; force top.seq.taps = value; force top.seq.oe = value; \
    force top.seq.ready = value; force top.seq.step_timeout = value; \
    force top.calck.armed = value; force top.calck.enable = value; force top.prbs_on = value; \
    force top.prbs.state = value; force top.prbs.seeded = value; force top.prbs.expect_state = value; \
    force top.line_word = value; force top.prbs.check_lock = value; force top.prbs.good_words = value; \
    force top.prbs.bad_words = value; force top.prbs.error_count = value; \
    force top.gearbox.divider = value; force top.gearbox.d = value; force top.gearbox.high_byte = value;

`define RELEASE_REGISTERS(top) \
    release top.regs.ctrl; release top.regs.long_pre2; release top.regs.long_pre1; \
    release top.regs.long_post1; release top.regs.long_post2; release top.regs.short_pre2; \
    release top.regs.short_pre1; release top.regs.short_post1; release top.regs.short_post2; \
    release top.regs.zpu_reg; release top.regs.zpd_reg; release top.regs.rdata; \
    release top.regs.long_table; release top.regs.short_table; release top.regs.counts; \
    release top.regs.long_presets; release top.regs.short_presets; release top.regs.long_reference; \
    release top.regs.short_reference; release top.regs.table_index; release top.regs.start_pending; \
    release top.train.state; release top.train.count; release top.train.trained_mode; \
    release top.train.best_count; release top.train.best_preset; release top.train.preset; \
    release top.train.bc_req; release top.train.done; release top.train.timeout; release top.train.fail; \
    release top.train.stray; release top.train.verifying; release top.train.second; \
    release top.train.verify_kept; release top.train.verify_first; \
    release top.zcal.state; release top.zcal.trial_bit; release top.zcal.end_compare; \
    release top.zcal.count; release top.zcal.zpu; release top.zcal.zpd; release top.zcal.cal_pu; \
    release top.zcal.busy; release top.zcal.done; release top.zcal.cal_fail; release top.zcal.cal_timeout; \
    release top.seq.step; release top.seq.count; release top.seq.zcal_start; release top.seq.cal_en; \
    release top.seq.taps; release top.seq.oe; release top.seq.ready; release top.seq.step_timeout; \
    release top.calck.armed; release top.calck.enable; release top.prbs_on; \
    release top.prbs.state; release top.prbs.seeded; release top.prbs.expect_state; \
    release top.line_word; release top.prbs.check_lock; release top.prbs.good_words; release top.prbs.bad_words; \
    release top.prbs.error_count; \
    release top.gearbox.divider; release top.gearbox.d; release top.gearbox.high_byte;

// One copy of tx_logic with its model and far end, its outputs packed into one vector of 68 bits
module reset_copy (
    input  logic        ck312,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [67:0] outputs,
    output logic        ready,
    output logic        word_clock
);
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
        .ck312(ck312), .rst_n(rst_n), .word(16'h1234), .word_clock(word_clock), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .check_word(16'h0000),
        .d(d), .pre2_m(pre2_m), .pre2_s(pre2_s), .pre1_m(pre1_m), .pre1_s(pre1_s),
        .post1_m(post1_m), .post1_s(post1_s), .post2_m(post2_m), .post2_s(post2_s), .zpu(zpu),
        .zpd(zpd), .oe(oe), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck), .cal_out(cal_out),
        .cal_valid(cal_valid), .bc_req(bc_req), .bc_tag(bc_tag), .bc_valid(bc_valid), .bc_count(bc_count),
        .bc_count_tag(bc_count_tag)
    );

    // Every request answered with one count, 70 word clocks later
    assign taps = {post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m, pre2_s, pre2_m};

    bc_far_end far_end (
        .clk(word_clock), .bc_req(bc_req), .bc_tag(bc_tag), .taps(taps), .bc_valid(bc_valid),
        .bc_count(bc_count), .bc_count_tag(bc_count_tag)
    );

    initial begin
        far_end.latency = 70;
        far_end.release_latency = 0;
        far_end.answer_count = 100;
    end

    zq_loop_model model (
        .zpu(zpu), .zpd(zpd), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck),
        .cal_out(cal_out), .cal_valid(cal_valid)
    );

    assign outputs = {bc_req, bc_tag, word_clock, reg_rdata, d, post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m,
                      pre2_s, pre2_m, zpu, zpd, oe, cal_en, cal_pu, cal_ck};
    assign ready = dut.ready;
endmodule


module tb_logic_reset;

    localparam time HALF_PERIOD = 1600;
    localparam int  COPIES      = 4;
    localparam int  RUN_WORDS   = 400;

    logic        ck312 = 1'b0;
    logic        rst_x;                 // unknown until 10 ps, then low
    logic        rst_forced = 1'b1;     // high while the registers are forced, then low
    logic        release_n = 1'b0;
    logic [67:0] outputs [0:COPIES-1];
    logic        ready [0:COPIES-1];
    logic        word_clocks [0:COPIES-1];
    logic [67:0] unknown [0:COPIES-1];
    bit          watching = 1'b0;
    logic [4:0]  reg_addr = 5'h0A;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;

    // The copies leave reset together, so one word clock serves the shared register port
    reset_copy copy_x     (.ck312(ck312), .rst_n(release_n ? 1'b1 : rst_x), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                           .reg_we(reg_we), .outputs(outputs[0]), .ready(ready[0]), .word_clock(word_clocks[0]));
    reset_copy copy_ones  (.ck312(ck312), .rst_n(rst_forced | release_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                           .reg_we(reg_we), .outputs(outputs[1]), .ready(ready[1]), .word_clock(word_clocks[1]));
    reset_copy copy_zeros (.ck312(ck312), .rst_n(rst_forced | release_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                           .reg_we(reg_we), .outputs(outputs[2]), .ready(ready[2]), .word_clock(word_clocks[2]));
    reset_copy copy_alt   (.ck312(ck312), .rst_n(rst_forced | release_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                           .reg_we(reg_we), .outputs(outputs[3]), .ready(ready[3]), .word_clock(word_clocks[3]));

    task write_reg(input logic [4:0] address, input logic [15:0] value);
        @(negedge word_clocks[0]);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge word_clocks[0]);
        reg_we = 1'b0;
    endtask

    task read_reg(input logic [4:0] address);
        @(negedge word_clocks[0]);
        reg_addr = address;
        reg_we   = 1'b0;
        @(negedge word_clocks[0]);
    endtask

    always #HALF_PERIOD ck312 = ~ck312;

    // Unknown bits, gathered at every ck312 edge once reset has held for a ck312 period
    always @(ck312) begin
        if (watching)
            for (int c = 0; c < COPIES; c++)
                for (int b = 0; b < 68; b++)
                    if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) unknown[c][b] = 1'b1;
    end

    string  path;
    bit     ok;
    integer total;
    integer count;
    integer not_ready = 0;
    integer not_trained = 0;
    integer waited;
    string  names [0:COPIES-1];

    initial begin
        #10 rst_x = 1'b0;
    end

    initial begin
        names[0] = "x";
        names[1] = "ones";
        names[2] = "zeros";
        names[3] = "alternate";
        for (int c = 0; c < COPIES; c++) unknown[c] = '0;
        // Forced start states, released before reset so that reset alone must clear them
        `FORCE_REGISTERS(copy_ones.dut, '1)
        `FORCE_REGISTERS(copy_zeros.dut, '0)
        `FORCE_REGISTERS(copy_alt.dut, 64'haaaa_aaaa_aaaa_aaaa)
        #5;
        `RELEASE_REGISTERS(copy_ones.dut)
        `RELEASE_REGISTERS(copy_zeros.dut)
        `RELEASE_REGISTERS(copy_alt.dut)
        if (!$value$plusargs("figures=%s", path)) $fatal(1, "FATAL missing +figures");
        copy_x.model.load(path, ok);
        if (!ok) $fatal(1, "FATAL unreadable figures %s", path);
        copy_ones.model.load(path, ok);
        copy_zeros.model.load(path, ok);
        copy_alt.model.load(path, ok);
        #5 rst_forced = 1'b0;           // reset edge of the forced copies at 10 ps

        // Reset held four ck312 periods; watch from one period in
        @(negedge ck312);
        @(negedge ck312);
        watching = 1'b1;
        repeat (3) @(negedge ck312);
        #(HALF_PERIOD / 2) release_n = 1'b1;

        // Through calibration to ready and on
        waited = 0;
        while (!(ready[0] === 1'b1 && ready[1] === 1'b1 && ready[2] === 1'b1 && ready[3] === 1'b1)
               && waited < 2 * RUN_WORDS) begin
            @(negedge ck312);
            @(negedge ck312);
            waited = waited + 1;
        end
        repeat (2 * 40) @(negedge ck312);

        // Training, then every address and every table field
        write_reg(5'h0D, 16'h0001);
        waited = 0;
        while (copy_x.dut.train_busy !== 1'b0 && waited < 4 * RUN_WORDS) begin
            @(negedge word_clocks[0]);
            waited = waited + 1;
        end
        repeat (4) @(negedge word_clocks[0]);
        for (int address = 0; address < 32; address++) read_reg(5'(address));
        for (int mode = 0; mode < 2; mode++)
            for (int preset = 0; preset < 8; preset++)
                for (int field = 0; field < 8; field++) begin
                    write_reg(5'h12, 16'((mode << 8) | (preset << 4) | field));
                    read_reg(5'h13);
                end
        // A copy whose far end answered no request did not train
        not_trained = (copy_x.far_end.answers == 0) + (copy_ones.far_end.answers == 0)
                      + (copy_zeros.far_end.answers == 0) + (copy_alt.far_end.answers == 0);
        watching = 1'b0;

        total = 0;
        for (int c = 0; c < COPIES; c++) begin
            count = 0;
            for (int b = 0; b < 68; b++) count = count + unknown[c][b];
            if (ready[c] !== 1'b1) not_ready = not_ready + 1;
            $display("reset_unknowns_%s = %0d", names[c], count);
            total = total + count;
        end
        $display("reset_unknowns = %0d", total);
        $display("reset_not_ready = %0d", not_ready + not_trained);
        $display("reset test done");
        $finish;
    end

endmodule
