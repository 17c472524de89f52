// Self-checking logic bench: tx_logic with the calibration loop closed around the loop model.
// Run by benches/logic_bench.py, which only starts it and counts what it prints.
`timescale 1ps/1ps

// Plusargs: +figures_tt=PATH +figures_slow=PATH +figures_fast=PATH (the model's figures of each
// corner; a missing one fails its case), +expect=PATH (the stored code sets, 16 integers: magnitude
// and sign of pre2, pre1, post1, post2 of the long set, then of the short set).
// Prints "case NAME begin", one "check NAME pass" or "check NAME FAIL: why" per check,
// "case NAME end", figures as "NAME = N", and "bench done" last.
module tb_logic_bench;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz
    localparam time WORD_PERIOD = 6400;
    localparam int  MAX_WORDS   = 4000;     // to ready, any case

    // DUT AND MODEL
    logic        ck312 = 1'b0;
    logic        rst_n;
    logic [15:0] word = 16'h0000;
    logic        word_clock;
    logic [4:0]  reg_addr = 5'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [15:0] check_word = 16'h0000;
    logic [7:0]  d;
    logic [3:0]  pre2_m, pre1_m, post1_m;
    logic [4:0]  post2_m;
    logic        pre2_s, pre1_s, post1_s, post2_s;
    logic [5:0]  zpu, zpd;
    logic        oe, cal_en, cal_pu, cal_ck, cal_out, cal_valid;
    logic [20:0] taps;

    tx_logic dut (
        .ck312(ck312), .rst_n(rst_n), .word(word), .word_clock(word_clock), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .check_word(check_word),
        .d(d), .pre2_m(pre2_m), .pre2_s(pre2_s), .pre1_m(pre1_m), .pre1_s(pre1_s),
        .post1_m(post1_m), .post1_s(post1_s), .post2_m(post2_m), .post2_s(post2_s), .zpu(zpu),
        .zpd(zpd), .oe(oe), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck), .cal_out(cal_out),
        .cal_valid(cal_valid), .bc_req(), .bc_tag(), .bc_valid(1'b0), .bc_count(16'h0000),
        .bc_count_tag(5'h00)
    );

    zq_loop_model model (
        .zpu(zpu), .zpd(zpd), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck),
        .cal_out(cal_out), .cal_valid(cal_valid)
    );

    assign taps = {post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m, pre2_s, pre2_m};

    always #HALF_PERIOD ck312 = ~ck312;

    // CHECKS
`include "bench_checks.svh"

    // MONITORS
    // Word-clock edges, cal_ck phase and gating, and the codes tx_zcal applies.
    time    t_word_rise = 0;
    integer word_count = 0;
    integer cal_clocks = 0;             // word clocks with cal_en high
    integer calck_rises = 0;
    integer calck_errors = 0;
    integer cal_en_rises = 0;
    integer tap_changes = 0;
    integer tap_misaligned = 0;
    integer code_changes_idle = 0;      // zpu or zpd changes while cal_en is low

    always @(posedge word_clock) begin
        t_word_rise = $time;
        word_count  = word_count + 1;
        if (cal_en === 1'b1) cal_clocks = cal_clocks + 1;
    end

    always @(posedge cal_ck) begin
        calck_rises = calck_rises + 1;
        if ($time - t_word_rise != 3200 || cal_en !== 1'b1)
            calck_errors = calck_errors + 1;
    end

    always @(negedge cal_ck) begin
        if ($time - t_word_rise != 1600)
            calck_errors = calck_errors + 1;
    end

    always @(posedge cal_en) cal_en_rises = cal_en_rises + 1;

    // cal_clocks of the last calibration, kept before the monitors are cleared
    integer cal_clocks_last = 0;
    always @(negedge cal_en) cal_clocks_last = cal_clocks;

    always @(taps) begin
        if (rst_n === 1'b1) begin
            tap_changes = tap_changes + 1;
            if ($time != t_word_rise) tap_misaligned = tap_misaligned + 1;
        end
    end

    always @(zpu or zpd) begin
        if (rst_n === 1'b1 && cal_en === 1'b0 && dut.trim_override === 1'b0)
            code_changes_idle = code_changes_idle + 1;
    end

    // Codes applied in each search: successive distinct values while cal_en is high, and the word
    // clocks each was held. The pull-up record starts when cal_pu first rises.
    logic [5:0] pd_seq [0:31];
    logic [5:0] pu_seq [0:31];
    integer     pd_hold [0:31];
    integer     pu_hold [0:31];
    integer     pd_n = 0;
    integer     pu_n = 0;

    always @(negedge word_clock) begin
        if (cal_en === 1'b1 && rst_n === 1'b1) begin
            if (pd_n == 0 || pd_seq[pd_n - 1] !== zpd) begin
                if (pd_n < 32) begin
                    pd_seq[pd_n]  = zpd;
                    pd_hold[pd_n] = 0;
                    pd_n = pd_n + 1;
                end
            end
            pd_hold[pd_n - 1] = pd_hold[pd_n - 1] + 1;
            if (cal_pu === 1'b1 || pu_n > 0) begin
                if (pu_n == 0 || pu_seq[pu_n - 1] !== zpu) begin
                    if (pu_n < 32) begin
                        pu_seq[pu_n]  = zpu;
                        pu_hold[pu_n] = 0;
                        pu_n = pu_n + 1;
                    end
                end
                pu_hold[pu_n - 1] = pu_hold[pu_n - 1] + 1;
            end
        end
    end

    task clear_monitors;
        calck_rises = 0;
        calck_errors = 0;
        cal_en_rises = 0;
        cal_clocks = 0;
        tap_changes = 0;
        tap_misaligned = 0;
        code_changes_idle = 0;
        pd_n = 0;
        pu_n = 0;
    endtask

    // EXPECTED SEARCH
    // The changed plan's rule on the model's table at the present board resistors: trial codes,
    // end code and cal_fail of one search. add = the replica wants more fingers.
    logic [5:0] exp_seq [0:7];
    integer     exp_n;
    logic [5:0] exp_code;
    bit         exp_fail;

    function automatic bit add_at(input bit pull_up, input logic [5:0] code);
        add_at = pull_up ? !model.compare(1'b1, code) : model.compare(1'b0, code);
    endfunction

    task expected_search(input bit pull_up);
        logic [5:0] code;
        logic [5:0] trial;
        code  = 6'd0;
        exp_n = 0;
        for (int b = 5; b >= 0; b--) begin
            trial = code | (6'd1 << b);
            exp_seq[exp_n] = trial;
            exp_n = exp_n + 1;
            if (add_at(pull_up, trial)) code = trial;
        end
        if (code != exp_seq[exp_n - 1]) begin
            exp_seq[exp_n] = code;
            exp_n = exp_n + 1;
        end
        exp_code = code;
        exp_fail = (code == 6'd63 && add_at(pull_up, code)) || (code == 6'd0 && !add_at(pull_up, code));
    endtask

    // REGISTER PORT
    logic [15:0] read_value;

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
        read_value = reg_rdata;
    endtask

    // RESET AND RUN
    integer ready_words;

    task reset_dut;
        @(negedge ck312);
        rst_n = 1'b0;
        repeat (4) @(negedge ck312);
        clear_monitors();
        #(HALF_PERIOD / 2) rst_n = 1'b1;
    endtask

    task run_to_ready;
        ready_words = 0;
        while (dut.ready !== 1'b1 && ready_words < MAX_WORDS) begin
            @(negedge word_clock);
            ready_words = ready_words + 1;
        end
        repeat (4) @(negedge word_clock);
    endtask

    // STORED CODE SETS
    logic [20:0] long_set, short_set;
    bit          expect_ok = 1'b0;

    task read_expected(input string path);
        integer fd, got, m, s;
        logic [20:0] sets [0:1];
        expect_ok = 1'b0;
        fd = $fopen(path, "r");
        if (fd != 0) begin
            expect_ok = 1'b1;
            for (int k = 0; k < 2; k++) begin
                sets[k] = '0;
                for (int tap = 0; tap < 4; tap++) begin
                    got = $fscanf(fd, " %d %d", m, s);
                    if (got != 2 || m < 0 || m > (tap == 3 ? 31 : 15) || s < 0 || s > 1) expect_ok = 1'b0;
                    if (tap < 3) sets[k][tap * 5 +: 5] = {s[0], m[3:0]};
                    else         sets[k][15 +: 6]      = {s[0], m[4:0]};
                end
            end
            $fclose(fd);
            long_set  = sets[0];
            short_set = sets[1];
        end
    endtask

    // CASE: CALIBRATION AT A CORNER
    string  corner_files [0:2];
    string  corner_names [0:2];
    bit     corner_loaded [0:2];
    logic [5:0] nominal_zpd, nominal_zpu;

    task compare_sequences;
        bit ok;
        string why;
        // Pull-down search
        expected_search(1'b0);
        ok = (pd_n == exp_n);
        for (int k = 0; k < exp_n && ok; k++) ok = (pd_seq[k] === exp_seq[k]);
        why = $sformatf("zpd took %0d codes, the search gives %0d", pd_n, exp_n);
        check("zpd_trials", ok, why);
        // Every code followed by another was held 8 word clocks, one for the comparator's register
        // and one for the decision; the first pull-down trial one clock more, as tx_zcal starts a
        // clock after cal_en rises.
        ok = (pd_n >= 6);
        for (int k = 0; k < pd_n - 1; k++) ok = ok && (pd_hold[k] == ((k == 0) ? 11 : 10));
        check("zpd_trial_time", ok, "a trial code was not held for 8 word clocks, the register and one decision");
        // Pull-up search
        expected_search(1'b1);
        ok = (pu_n == exp_n);
        for (int k = 0; k < exp_n && ok; k++) ok = (pu_seq[k] === exp_seq[k]);
        why = $sformatf("zpu took %0d codes, the search gives %0d", pu_n, exp_n);
        check("zpu_trials", ok, why);
        ok = (pu_n >= 6);
        for (int k = 0; k < pu_n - 1; k++) ok = ok && (pu_hold[k] == 10);
        check("zpu_trial_time", ok, "a trial code was not held for 8 word clocks, the register and one decision");
    endtask

    // Codes and cal_fail against the rule, and the sequence after calibration
    task check_search_result(input bit want_fail_known, input bit want_fail);
        integer decisions;
        bit fail_pd, fail_pu;
        logic [5:0] code_pd, code_pu;
        expected_search(1'b0);
        code_pd = exp_code;
        fail_pd = exp_fail;
        expected_search(1'b1);
        code_pu = exp_code;
        fail_pu = exp_fail;
        check("ready", dut.ready === 1'b1, $sformatf("no ready after %0d word clocks", ready_words));
        check("zpd", zpd === code_pd, $sformatf("zpd %0d, the search on the table gives %0d", zpd, code_pd));
        check("zpu", zpu === code_pu, $sformatf("zpu %0d, the search on the table gives %0d", zpu, code_pu));
        check("cal_fail_rule", dut.cal_fail === (fail_pd | fail_pu),
              $sformatf("cal_fail %b, the end rule gives %b", dut.cal_fail, fail_pd | fail_pu));
        if (want_fail_known)
            check("cal_fail", dut.cal_fail === want_fail, $sformatf("cal_fail %b, %b wanted", dut.cal_fail, want_fail));
        check("cal_timeout", dut.cal_timeout === 1'b0, "cal_timeout set");
        // One clock to start, 10 a decision (8 to settle, the register, the decision), one for the
        // sequencer
        decisions = 12 + (code_pd == 6'd0 || code_pd == 6'd63) + (code_pu == 6'd0 || code_pu == 6'd63);
        check("duration", cal_clocks_last == 1 + 10 * decisions + 1,
              $sformatf("calibration took %0d word clocks, %0d decisions take %0d", cal_clocks_last,
                        decisions, 1 + 10 * decisions + 1));
        check("output_enabled", oe === 1'b1 && cal_en === 1'b0 && cal_pu === 1'b0 && cal_ck === 1'b0,
              $sformatf("oe %b cal_en %b cal_pu %b cal_ck %b after ready", oe, cal_en, cal_pu, cal_ck));
    endtask

    task corner_case(input int index);
        bit ok;
        case_begin({"corner_", corner_names[index]});
        model.load(corner_files[index], ok);
        check("figures", ok, {"cannot read ", corner_files[index]});
        if (ok) begin
            nominal_loop();
            reset_dut();
            run_to_ready();
            check_search_result(1'b1, 1'b0);
            compare_sequences();
            check("cal_ck", calck_errors == 0 && calck_rises >= cal_clocks - 1 && calck_rises <= cal_clocks + 1,
                  $sformatf("%0d cal_ck edges off their slots, %0d rises in %0d word clocks of cal_en",
                            calck_errors, calck_rises, cal_clocks));
            check("long_codes", expect_ok && taps === long_set,
                  $sformatf("tap pins %h, long set %h", taps, long_set));
            check("decisions", pd_n + pu_n >= 12, "fewer than 12 codes applied");
            read_reg(5'h0A);
            check("status", read_value[2:0] === {dut.cal_timeout, dut.cal_fail, 1'b1},
                  $sformatf("status %h", read_value));
            read_reg(5'h0C);
            check("zcal_register", read_value === {2'd0, zpd, 2'd0, zpu}, $sformatf("zcal register %h", read_value));
            // Quiet after ready: no cal_ck, no new calibration, codes held
            clear_monitors();
            repeat (50) @(negedge word_clock);
            check("quiet", calck_rises == 0 && cal_en_rises == 0 && code_changes_idle == 0 && cal_en === 1'b0,
                  "cal_ck, cal_en or a code moved after ready");
            $display("zpd_code_%s = %0d", corner_names[index], zpd);
            $display("zpu_code_%s = %0d", corner_names[index], zpu);
            $display("cal_word_clocks_%s = %0d", corner_names[index], cal_clocks_last);
            if (index == 0) begin
                nominal_zpd = zpd;
                nominal_zpu = zpu;
            end
        end
        corner_loaded[index] = ok;
        case_end();
    endtask

    // CASE: REFERENCES BEYOND AND JUST INSIDE THE TRIM RANGE
    // Targets are replica resistances: the pull-down comparator is high when R_pd > T_pd with
    // T_pd = r_ext_pd a / (1 - a), a = (vref_lo + offset_lo) / vdd; the pull-up one when
    // R_pu < T_pu with T_pu = r_ext_pu (1 - b) / b, b = (vref_hi + offset_hi) / vdd.
    integer cal_fail_flagged = 0;

    function automatic real r_ext_pd_for(input real target);
        real a;
        a = (model.vref_lo + model.offset_lo) / model.vdd;
        r_ext_pd_for = target * (1.0 - a) / a;
    endfunction

    function automatic real r_ext_pu_for(input real target);
        real b;
        b = (model.vref_hi + model.offset_hi) / model.vdd;
        r_ext_pu_for = target * b / (1.0 - b);
    endfunction

    // Target of one search: 0 below the range, 1 just inside the low-resistance end (code 62),
    // 2 just inside the high-resistance end (code 0), 3 above the range, 4 the board's own resistor.
    function automatic real target_for(input bit pull_up, input int where);
        real lowest, highest, value;
        lowest  = 1.0e30;
        highest = 0.0;
        for (int k = 0; k < 64; k++) begin
            value = pull_up ? model.pu_ohm[k] : model.pd_ohm[k];
            if (value < lowest) lowest = value;
            if (value > highest) highest = value;
        end
        case (where)
            0: target_for = 0.95 * lowest;
            1: target_for = pull_up ? 0.5 * (model.pu_ohm[62] + model.pu_ohm[63])
                                    : 0.5 * (model.pd_ohm[62] + model.pd_ohm[63]);
            2: target_for = pull_up ? 0.5 * (model.pu_ohm[0] + model.pu_ohm[1])
                                    : 0.5 * (model.pd_ohm[0] + model.pd_ohm[1]);
            3: target_for = 1.05 * highest;
            default: target_for = -1.0;
        endcase
    endfunction

    // TYPICAL FIGURES AND NOMINAL LOOP
    task load_typical(output bit ok);
        model.load(corner_files[0], ok);
        check("figures", ok, {"cannot read ", corner_files[0]});
    endtask

    task nominal_loop;
        model.r_ext_pd = model.r_ext_file;
        model.r_ext_pu = model.r_ext_file;
        model.valid_on = 1'b1;
    endtask

    task range_case(input string name, input int where_pd, input int where_pu, input bit want_fail,
                    input logic [5:0] want_zpd, input logic [5:0] want_zpu, input bit counted);
        bit ok;
        case_begin(name);
        load_typical(ok);
        if (ok) begin
            model.r_ext_pd = (where_pd == 4) ? model.r_ext_file : r_ext_pd_for(target_for(1'b0, where_pd));
            model.r_ext_pu = (where_pu == 4) ? model.r_ext_file : r_ext_pu_for(target_for(1'b1, where_pu));
            model.valid_on = 1'b1;
            reset_dut();
            run_to_ready();
            check_search_result(1'b1, want_fail);
            check("zpd_end", want_zpd === 6'bxxxxxx || zpd === want_zpd,
                  $sformatf("zpd %0d, %0d wanted", zpd, want_zpd));
            check("zpu_end", want_zpu === 6'bxxxxxx || zpu === want_zpu,
                  $sformatf("zpu %0d, %0d wanted", zpu, want_zpu));
            compare_sequences();
            read_reg(5'h0A);
            check("status", read_value[1] === want_fail, $sformatf("status %h", read_value));
            if (counted && dut.cal_fail === 1'b1) cal_fail_flagged = cal_fail_flagged + 1;
            $display("%s_zpd = %0d", name, zpd);
            $display("%s_zpu = %0d", name, zpu);
        end
        case_end();
    endtask

    // CASE: NO cal_valid
    task timeout_case(input string name, input bit in_pull_up);
        bit ok;
        logic [5:0] held_zpd, held_zpu;
        case_begin(name);
        load_typical(ok);
        if (ok) begin
            model.r_ext_pd = model.r_ext_file;
            model.r_ext_pu = model.r_ext_file;
            model.valid_on = in_pull_up;
            reset_dut();
            if (in_pull_up) begin
                // valid stops once the pull-up search has begun
                @(posedge cal_pu);
                model.valid_on = 1'b0;
            end
            @(negedge cal_en);
            held_zpd = zpd;
            held_zpu = zpu;
            run_to_ready();
            check("ready", dut.ready === 1'b1, $sformatf("no ready after %0d word clocks", ready_words));
            check("cal_timeout", dut.cal_timeout === 1'b1, "cal_timeout not set");
            check("cal_fail", dut.cal_fail === 1'b0, "cal_fail set");
            check("output_enabled", oe === 1'b1 && cal_en === 1'b0 && cal_ck === 1'b0,
                  $sformatf("oe %b cal_en %b cal_ck %b", oe, cal_en, cal_ck));
            check("long_codes", expect_ok && taps === long_set, $sformatf("tap pins %h", taps));
            check("codes_kept", zpd === held_zpd && zpu === held_zpu && code_changes_idle == 0,
                  $sformatf("codes %0d %0d moved after the time-out from %0d %0d", zpd, zpu, held_zpd, held_zpu));
            if (in_pull_up) begin
                expected_search(1'b0);
                check("zpd_found", zpd === exp_code, $sformatf("zpd %0d, search gives %0d", zpd, exp_code));
                check("zpu_trial", zpu === 6'd32, $sformatf("zpu %0d, the first trial 32 wanted", zpu));
                // start, the pull-down decisions, the pull-up trial's settle and register, the wait,
                // the sequencer
                check("wait", cal_clocks_last == 1 + 10 * (6 + (exp_code == 6'd0 || exp_code == 6'd63)) + 9 + 1024 + 1,
                      $sformatf("calibration lasted %0d word clocks", cal_clocks_last));
            end else begin
                check("codes_at_start", zpd === 6'd32 && zpu === 6'd32,
                      $sformatf("zpd %0d zpu %0d, 32 and 32 wanted", zpd, zpu));
                // start, the first trial's settle and register, the wait of 1024, the sequencer
                check("wait", cal_clocks_last == 1 + 9 + 1024 + 1,
                      $sformatf("calibration lasted %0d word clocks", cal_clocks_last));
            end
            read_reg(5'h0A);
            check("status", read_value[2:0] === 3'b101, $sformatf("status %h", read_value));
            $display("%s_word_clocks = %0d", name, cal_clocks_last);
        end
        case_end();
    endtask

    // CASE: MODE CHANGE, REGISTERS AND TRIM OVERRIDE
    task mode_case;
        bit ok;
        logic [5:0] held_zpd, held_zpu;
        time t_write;
        case_begin("mode_change");
        load_typical(ok);
        if (ok) begin
            nominal_loop();
            reset_dut();
            run_to_ready();
            check("long_codes", expect_ok && taps === long_set, $sformatf("tap pins %h", taps));
            held_zpd = zpd;
            held_zpu = zpu;
            clear_monitors();
            // Long to short
            write_reg(5'h00, 16'h0001);
            repeat (3) @(negedge word_clock);
            check("short_codes", expect_ok && taps === short_set,
                  $sformatf("tap pins %h, short set %h", taps, short_set));
            check("at_word_boundary", tap_changes == 1 && tap_misaligned == 0,
                  $sformatf("%0d changes of the tap pins, %0d off a word-clock edge", tap_changes, tap_misaligned));
            // Short back to long
            clear_monitors();
            write_reg(5'h00, 16'h0000);
            repeat (3) @(negedge word_clock);
            check("long_again", expect_ok && taps === long_set, $sformatf("tap pins %h", taps));
            check("at_word_boundary_again", tap_changes == 1 && tap_misaligned == 0,
                  $sformatf("%0d changes, %0d off a word-clock edge", tap_changes, tap_misaligned));
            check("no_calibration", cal_en_rises == 0 && calck_rises == 0 && zpd === held_zpd &&
                  zpu === held_zpu && dut.ready === 1'b1 && oe === 1'b1,
                  "a mode change started a calibration or moved the trim");
            // A write to the live set reaches the pins one word clock later
            write_reg(5'h03, 16'h0085);
            repeat (2) @(negedge word_clock);
            check("live_write", post1_m === 4'd5 && post1_s === 1'b1, $sformatf("post1 %b %0d", post1_s, post1_m));
            write_reg(5'h03, {8'd0, long_set[14], 3'd0, long_set[13:10]});
            // Read back of every tap register and the stored sets
            ok = 1'b1;
            for (int k = 0; k < 8; k++) begin
                logic [20:0] set;
                logic [5:0]  field;
                set   = (k < 4) ? long_set : short_set;
                field = ((k % 4) == 3) ? set[20:15] : {1'b0, set[(k % 4) * 5 +: 5]};
                read_reg(5'(k + 1));
                if ((k % 4) == 3) begin
                    if (read_value !== {8'd0, field[5], 2'd0, field[4:0]}) ok = 1'b0;
                end else begin
                    if (read_value !== {8'd0, field[4], 3'd0, field[3:0]}) ok = 1'b0;
                end
            end
            check("tap_registers", expect_ok && ok, "a tap register reads back other than its stored value");
            // Read-only registers ignore writes
            write_reg(5'h0A, 16'hffff);
            write_reg(5'h0C, 16'h0000);
            read_reg(5'h0A);
            check("status_read_only", read_value === 16'h0001, $sformatf("status %h", read_value));
            read_reg(5'h0C);
            check("zcal_read_only", read_value === {2'd0, held_zpd, 2'd0, held_zpu}, $sformatf("zcal %h", read_value));
            // Trim override and back
            write_reg(5'h09, {2'd0, 6'd10, 2'd0, 6'd20});
            write_reg(5'h00, 16'h0002);
            repeat (2) @(negedge word_clock);
            check("trim_override", zpu === 6'd20 && zpd === 6'd10, $sformatf("zpu %0d zpd %0d", zpu, zpd));
            read_reg(5'h09);
            check("trim_register", read_value === 16'h0a14, $sformatf("trim %h", read_value));
            write_reg(5'h00, 16'h0000);
            repeat (2) @(negedge word_clock);
            check("trim_released", zpu === held_zpu && zpd === held_zpd, $sformatf("zpu %0d zpd %0d", zpu, zpd));
        end
        case_end();
    endtask

    // CASE: PRBS GENERATOR AND CHECKER
    // The line bits from d (d[0] first, a byte each ck312 period) are regrouped into 16-bit words
    // at an arbitrary offset and fed back to the checker, with bits flipped where the bench says.
    bit          rx_on = 1'b0;
    logic [63:0] rx_history = '0;       // newest bit in bit 63
    logic [15:0] inject = '0;
    integer      rx_bits = 0;
    logic        window [0:1023];
    integer      window_n = 0;
    bit          window_on = 1'b0;

    always @(negedge ck312) begin
        if (rx_on) begin
            for (int k = 0; k < 8; k++) begin
                rx_history = {d[k], rx_history[63:1]};
                rx_bits = rx_bits + 1;
                if (window_on && window_n < 1024) begin
                    window[window_n] = d[k];
                    window_n = window_n + 1;
                end
            end
        end
    end

    always @(negedge word_clock) begin
        check_word = rx_history[63:48] ^ inject;
    end

    task line_recurrence(input string name, input int degree);
        bit ok;
        integer ones;
        repeat (4) @(negedge word_clock);
        window_n  = 0;
        window_on = 1'b1;
        wait (window_n >= 600);
        window_on = 1'b0;
        ok   = 1'b1;
        ones = 0;
        for (int n = 0; n < 600; n++) begin
            if (window[n] === 1'b1) ones = ones + 1;
            else if (window[n] !== 1'b0) ok = 1'b0;
            if (n >= degree && window[n] !== (window[n - degree] ^ window[n - degree + 1])) ok = 1'b0;
        end
        check(name, ok && ones > 200 && ones < 400,
              $sformatf("line bits break s[n] = s[n-%0d] ^ s[n-%0d] or are unbalanced (%0d ones in 600)",
                        degree, degree - 1, ones));
    endtask

    task error_burst(input logic [15:0] first, input logic [15:0] second, input logic [15:0] third);
        @(negedge word_clock);
        #1 inject = first;
        @(negedge word_clock);
        #1 inject = second;
        @(negedge word_clock);
        #1 inject = third;
        @(negedge word_clock);
        #1 inject = '0;
    endtask

    task prbs_pattern(input string name, input bit long_pattern, input int degree,
                      input logic [15:0] m1, input logic [15:0] m2, input logic [15:0] m3, input int flips);
        integer waited;
        logic [15:0] ctrl;
        ctrl = {12'd0, long_pattern, 1'b1, 2'b00};
        write_reg(5'h00, ctrl);
        line_recurrence({name, "_line"}, degree);
        waited = 0;
        while (dut.check_lock !== 1'b1 && waited < 40) begin
            @(negedge word_clock);
            waited = waited + 1;
        end
        check({name, "_lock"}, dut.check_lock === 1'b1, $sformatf("no lock in %0d words", waited));
        repeat (8) @(negedge word_clock);
        read_reg(5'h0B);
        check({name, "_clean"}, read_value === 16'd0, $sformatf("%0d errors on clean words", read_value));
        error_burst(m1, m2, m3);
        repeat (8) @(negedge word_clock);
        read_reg(5'h0B);
        check({name, "_burst"}, read_value === 16'(flips),
              $sformatf("%0d errors counted of %0d flipped", read_value, flips));
        $display("%s_errors_counted = %0d", name, read_value);
        read_reg(5'h0A);
        check({name, "_lock_held"}, read_value[3] === 1'b1, $sformatf("status %h", read_value));
        // Clear
        write_reg(5'h00, ctrl | 16'h0010);
        write_reg(5'h00, ctrl);
        repeat (4) @(negedge word_clock);
        read_reg(5'h0B);
        check({name, "_cleared"}, read_value === 16'd0, $sformatf("%0d errors after the clear", read_value));
        // Off: the PRBS block rests in reset
        write_reg(5'h00, 16'h0000);
        repeat (4) @(negedge word_clock);
    endtask

    task prbs_case;
        bit ok;
        integer bad;
        case_begin("prbs");
        load_typical(ok);
        if (ok) begin
            nominal_loop();
            reset_dut();
            run_to_ready();
            rx_on = 1'b1;
            // Core word through the gearbox, low byte first, while the generator is off
            word = 16'hA5C3;
            repeat (4) @(negedge word_clock);
            bad = 0;
            repeat (16) begin
                @(negedge ck312);
                if (d !== (word_clock ? 8'hA5 : 8'hC3)) bad = bad + 1;
            end
            check("core_word", bad == 0, $sformatf("%0d bytes not the core word's, low byte first", bad));
            prbs_pattern("prbs7", 1'b0, 7, 16'h0003, 16'h0700, 16'h8000, 6);
            prbs_pattern("prbs15", 1'b1, 15, 16'h0110, 16'h0000, 16'h2001, 4);
            rx_on = 1'b0;
            word  = 16'h0000;
        end
        case_end();
    endtask

    // MAIN
    initial #10 rst_n = 1'b0;

    initial begin
        string path;
        corner_names[0] = "tt";
        corner_names[1] = "slow";
        corner_names[2] = "fast";
        for (int k = 0; k < 3; k++) begin
            if ($value$plusargs({"figures_", corner_names[k], "=%s"}, path))
                corner_files[k] = path;
            else
                corner_files[k] = "";
            corner_loaded[k] = 1'b0;
        end
        if ($value$plusargs("expect=%s", path)) read_expected(path);
        else expect_ok = 1'b0;
        case_begin("setup");
        check("expected_codes", expect_ok, "no readable +expect file of the stored code sets");
        case_end();

        for (int k = 0; k < 3; k++) corner_case(k);

        // References beyond the range (counted) and just inside each end, at tt
        range_case("beyond_below", 0, 0, 1'b1, 6'd63, 6'd63, 1'b1);
        range_case("beyond_above", 3, 3, 1'b1, 6'd0, 6'd0, 1'b1);
        range_case("pd_below", 0, 4, 1'b1, 6'd63, 6'bxxxxxx, 1'b0);
        range_case("pd_above", 3, 4, 1'b1, 6'd0, 6'bxxxxxx, 1'b0);
        range_case("pu_below", 4, 0, 1'b1, 6'bxxxxxx, 6'd63, 1'b0);
        range_case("pu_above", 4, 3, 1'b1, 6'bxxxxxx, 6'd0, 1'b0);
        range_case("inside_low_r", 1, 1, 1'b0, 6'd62, 6'd62, 1'b0);
        range_case("inside_high_r", 2, 2, 1'b0, 6'd0, 6'd0, 1'b0);
        $display("cal_fail_flagged = %0d", cal_fail_flagged);

        timeout_case("valid_never", 1'b0);
        timeout_case("valid_stops_in_pullup", 1'b1);
        mode_case();
        prbs_case();

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $display("bench done");
        $finish;
    end

    // Watchdog: a hang is a failure, never a pass
    initial begin
        #(200_000_000);
        $display("FATAL bench hung at %0t ps in case %s", $time, case_name);
        $finish;
    end

endmodule
