// Self-checking training bench: tx_train closed around the far end's count tables of each corner.
// Run by benches/logic_bench.py, which only starts it and counts what it prints.
`timescale 1ps/1ps

// Plusargs: +figures=PATH (the typical corner's calibration figures), +table_tt=PATH,
// +table_slow=PATH, +table_fast=PATH (count tables; a missing or unreadable one fails its cases).
// A table file holds, for the long mode and then the short mode, a line "presets reference_count"
// and one line a preset: "pre2_m pre2_s pre1_m pre1_s post1_m post1_s post2_m post2_s count
// verify_count".
// Output as tb_logic_bench: "case NAME begin", "check NAME pass|FAIL: why", "case NAME end",
// figures "NAME = N", and "bench done" last.
module tb_train_bench;

    localparam time HALF_PERIOD = 1600;     // ck312 at 312.5 MHz
    localparam int  MAX_WORDS   = 4000;     // to ready
    localparam int  TRAIN_WORDS = 40000;    // to the end of a training

    localparam logic [4:0] A_CTRL         = 5'h00;
    localparam logic [4:0] A_LONG_PRE2    = 5'h01;
    localparam logic [4:0] A_SHORT_PRE2   = 5'h05;
    localparam logic [4:0] A_TRAIN        = 5'h0D;
    localparam logic [4:0] A_TRAIN_STATUS = 5'h0E;
    localparam logic [4:0] A_PRESETS      = 5'h0F;
    localparam logic [4:0] A_LONG_REF     = 5'h10;
    localparam logic [4:0] A_SHORT_REF    = 5'h11;
    localparam logic [4:0] A_TABLE_INDEX  = 5'h12;
    localparam logic [4:0] A_TABLE_DATA   = 5'h13;
    localparam logic [4:0] A_VERIFY_KEPT  = 5'h14;
    localparam logic [4:0] A_VERIFY_FIRST = 5'h15;

    // DUT, CALIBRATION MODEL AND FAR END
    logic        ck312 = 1'b0;
    logic        rst_n;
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
        .ck312(ck312), .rst_n(rst_n), .word(16'h0000), .word_clock(word_clock), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .check_word(16'h0000),
        .d(d), .pre2_m(pre2_m), .pre2_s(pre2_s), .pre1_m(pre1_m), .pre1_s(pre1_s),
        .post1_m(post1_m), .post1_s(post1_s), .post2_m(post2_m), .post2_s(post2_s), .zpu(zpu),
        .zpd(zpd), .oe(oe), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck), .cal_out(cal_out),
        .cal_valid(cal_valid), .bc_req(bc_req), .bc_tag(bc_tag), .bc_valid(bc_valid), .bc_count(bc_count),
        .bc_count_tag(bc_count_tag)
    );

    zq_loop_model model (
        .zpu(zpu), .zpd(zpd), .cal_en(cal_en), .cal_pu(cal_pu), .cal_ck(cal_ck),
        .cal_out(cal_out), .cal_valid(cal_valid)
    );

    assign taps = {post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m, pre2_s, pre2_m};

    bc_far_end far_end (
        .clk(word_clock), .bc_req(bc_req), .bc_tag(bc_tag), .taps(taps), .bc_valid(bc_valid),
        .bc_count(bc_count), .bc_count_tag(bc_count_tag)
    );

    always #HALF_PERIOD ck312 = ~ck312;

    // CHECKS
`include "bench_checks.svh"

    // MONITORS
    time    t_word_rise = 0;
    integer tap_changes = 0;
    integer tap_misaligned = 0;
    integer oe_drops = 0;
    integer cal_en_rises = 0;

    always @(posedge word_clock) t_word_rise = $time;

    always @(taps) begin
        if (rst_n === 1'b1) begin
            tap_changes = tap_changes + 1;
            if ($time != t_word_rise) tap_misaligned = tap_misaligned + 1;
        end
    end

    // Tag of the request open last, answered or not
    logic [4:0] open_tag = '0;

    always @(negedge word_clock) if (bc_req === 1'b1) open_tag = bc_tag;

    always @(negedge oe) if (rst_n === 1'b1) oe_drops = oe_drops + 1;
    always @(posedge cal_en) cal_en_rises = cal_en_rises + 1;

    task clear_monitors;
        tap_changes = 0;
        tap_misaligned = 0;
        oe_drops = 0;
        cal_en_rises = 0;
        far_end.clear_records();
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

    // Tap registers of a mode's active set, read back as one packed set
    logic [20:0] active_value;

    task read_active(input bit short_mode);
        logic [4:0] base;
        base = short_mode ? A_SHORT_PRE2 : A_LONG_PRE2;
        active_value = '0;
        for (int tap = 0; tap < 4; tap++) begin
            read_reg(base + 5'(tap));
            if (tap < 3) active_value[5 * tap +: 5] = {read_value[7], read_value[3:0]};
            else         active_value[15 +: 6]      = {read_value[7], read_value[4:0]};
        end
    endtask

    task read_count(input integer preset);
        write_reg(A_TABLE_INDEX, 16'((preset << 4) | 4));
        read_reg(A_TABLE_DATA);
    endtask

    // Tap fields of a packed set in the register format
    function automatic logic [15:0] field_value(input logic [20:0] set, input integer tap);
        if (tap < 3) field_value = {8'd0, set[5 * tap + 4], 3'd0, set[5 * tap +: 4]};
        else         field_value = {8'd0, set[20], 2'd0, set[19:15]};
    endfunction

    task write_preset(input bit short_mode, input integer preset, input logic [20:0] set);
        for (int tap = 0; tap < 4; tap++) begin
            write_reg(A_TABLE_INDEX, 16'((short_mode << 8) | (preset << 4) | tap));
            write_reg(A_TABLE_DATA, field_value(set, tap));
        end
    endtask

    // RESET AND RUN
    integer ready_words;
    integer train_words;

    task reset_dut;
        @(negedge ck312);
        rst_n = 1'b0;
        repeat (4) @(negedge ck312);
        far_end.latency = 300;
        far_end.release_latency = 80;
        far_end.answers_left = -1;
        far_end.answer_count = -1;
        far_end.late_request = -1;
        far_end.late_latency = 1200;
        far_end.other_tag_answer = -1;
        far_end.other_tag_retry = 1'b0;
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

    task wait_idle;
        @(negedge word_clock);
        train_words = 0;
        while (dut.train_busy === 1'b1 && train_words < TRAIN_WORDS) begin
            @(negedge word_clock);
            train_words = train_words + 1;
        end
    endtask

    task train;
        write_reg(A_TRAIN, 16'h0001);
        wait_idle();
        repeat (2) @(negedge word_clock);
    endtask

    // COUNT TABLES
    // tables[corner][mode]: code sets, counts, verify counts, preset count and reference count
    string       corner_names [0:2];
    bit          table_ok [0:2];
    logic [20:0] table_set [0:2][0:1][0:7];
    integer      table_count [0:2][0:1][0:7];
    integer      table_verify [0:2][0:1][0:7];
    integer      table_n [0:2][0:1];
    integer      table_reference [0:2][0:1];

    task read_table(input integer corner, input string path);
        integer fd, got, n, reference, count, verify;
        integer m [0:3];
        integer s [0:3];
        table_ok[corner] = 1'b0;
        fd = $fopen(path, "r");
        table_ok[corner] = fd != 0;
        for (int mode = 0; mode < 2 && fd != 0; mode++) begin
            got = $fscanf(fd, " %d %d", n, reference);
            if (got != 2 || n < 1 || n > 8 || reference < 0 || reference > 65535) begin
                table_ok[corner] = 1'b0;
                n = 0;
            end
            table_n[corner][mode]         = n;
            table_reference[corner][mode] = reference;
            for (int k = 0; k < n; k++) begin
                got = $fscanf(fd, " %d %d %d %d %d %d %d %d %d %d", m[0], s[0], m[1], s[1], m[2], s[2],
                              m[3], s[3], count, verify);
                if (got != 10 || count < 0 || count > 65535 || verify < 0 || verify > 65535)
                    table_ok[corner] = 1'b0;
                for (int tap = 0; tap < 4; tap++)
                    if (m[tap] < 0 || m[tap] > (tap == 3 ? 31 : 15) || s[tap] < 0 || s[tap] > 1)
                        table_ok[corner] = 1'b0;
                table_set[corner][mode][k] = {s[3][0], m[3][4:0], s[2][0], m[2][3:0], s[1][0], m[1][3:0],
                                              s[0][0], m[0][3:0]};
                table_count[corner][mode][k]  = count;
                table_verify[corner][mode][k] = verify;
            end
        end
        if (fd != 0) $fclose(fd);
    endtask

    // CASE TABLE
    // The presets that a case trains and the far end's count of each, taken from a corner's table
    // and changed where the case says. The far end looks counts up by code set.
    logic [20:0] case_sets [0:7];
    integer      case_counts [0:7];
    integer      case_verify [0:7];
    integer      case_n;

    // The cases below the corner cases train the mode with more presets in the typical table
    integer train_mode = 0;

    task select_mode;
        write_reg(A_CTRL, 16'(train_mode));
        repeat (3) @(negedge word_clock);
    endtask

    task take_counts(input integer corner, input integer mode);
        case_n = table_n[corner][mode];
        for (int k = 0; k < 8; k++) begin
            case_sets[k]   = (k < case_n) ? table_set[corner][mode][k] : '0;
            case_counts[k] = (k < case_n) ? table_count[corner][mode][k] : 0;
            case_verify[k] = (k < case_n) ? table_verify[corner][mode][k] : 0;
        end
    endtask

    task load_far_end;
        far_end.clear_table();
        for (int k = 0; k < case_n; k++) far_end.add_entry(case_sets[k], case_counts[k], case_verify[k]);
    endtask

    // The far end also answers the other mode's sets, after the case's own
    task add_other_mode(input integer corner, input integer mode);
        for (int k = 0; k < table_n[corner][mode]; k++)
            far_end.add_entry(table_set[corner][mode][k], table_count[corner][mode][k],
                              table_verify[corner][mode][k]);
    endtask

    // Presets 1 to 7 of the long table for the cases that write their own
    function automatic logic [20:0] written_set(input integer k);
        written_set = {1'b1, 5'(8 + k), 1'b1, 4'(k), 1'b0, 4'(k + 1), 1'b0, 4'(k % 3)};
    endfunction

    task write_preset_count(input integer long_n, input integer short_n);
        write_reg(A_PRESETS, 16'((short_n << 8) | long_n));
    endtask

    // EXPECTED OUTCOME
    // The preset of the smallest count, the lower index on a tie, is verified. A verify count above
    // the reference sets train_fail and has preset 0 verified too, unless it is the best, and the
    // smaller verify count of the two is loaded, the best preset on a tie.
    integer exp_best, exp_preset;
    bit     exp_fail, exp_second;
    integer kept_preset;                // the preset in TRAIN_STATUS after the training

    task expected_pick(input integer n, input integer reference);
        exp_best = 0;
        for (int k = 1; k < n; k++)
            if (case_counts[k] < case_counts[exp_best]) exp_best = k;
        exp_fail   = case_verify[exp_best] > reference;
        exp_second = exp_fail && exp_best != 0;
        exp_preset = (exp_second && case_verify[0] < case_verify[exp_best]) ? 0 : exp_best;
    endtask

    // Checks after a training that ran to its end. The far end's answers before first_asked belong
    // to an earlier run; want_stray says whether an answer with another tag met an open request.
    task check_trained(input integer corner, input integer mode, input integer n, input integer reference,
                       input integer first_asked, input bit want_stray);
        bit ok;
        integer verified;
        logic [20:0] want, other;
        expected_pick(n, reference);
        verified = exp_second ? 2 : 1;
        want  = case_sets[exp_preset];
        other = table_set[corner][1 - mode][0];
        check("finished", dut.train_busy === 1'b0,
              $sformatf("still busy after %0d word clocks", train_words));
        read_reg(A_TRAIN_STATUS);
        kept_preset = read_value[6:4];
        check("status", read_value === 16'({want_stray, exp_preset[2:0], exp_fail, 1'b0, 1'b1, 1'b0}),
              $sformatf("TRAIN_STATUS %h, preset %0d done fail %b stray %b wanted", read_value, exp_preset,
                        exp_fail, want_stray));
        check("pins", taps === want, $sformatf("tap pins %h, preset %0d %h", taps, exp_preset, want));
        read_active(mode[0]);
        check("active_set", active_value === want, $sformatf("active set %h, preset %0d %h", active_value,
              exp_preset, want));
        read_active(!mode[0]);
        check("other_mode", active_value === other, $sformatf("other mode's set %h, its preset 0 %h",
              active_value, other));
        // Every preset in turn, each answered from the table by its own code set and tag, then the
        // verify of the best preset and, after a failed one, of preset 0
        ok = far_end.asked_n == first_asked + n + verified;
        for (int k = 0; k < n && ok; k++)
            ok = far_end.asked[first_asked + k] == k && far_end.asked_tag[first_asked + k] === {1'b0, mode[0], 3'(k)};
        check("order", ok, $sformatf("%0d answers, presets 0 to %0d of mode %0d wanted in turn with their tags",
              far_end.asked_n - first_asked, n - 1, mode));
        ok = far_end.asked_n == first_asked + n + verified
             && far_end.asked[first_asked + n] == exp_best
             && far_end.asked_tag[first_asked + n] === {1'b1, mode[0], 3'(exp_best)}
             && (!exp_second || (far_end.asked[first_asked + n + 1] == 0
                                 && far_end.asked_tag[first_asked + n + 1] === {1'b1, mode[0], 3'd0}));
        check("verify_order", ok, $sformatf("%0d answers after the ranking, %0d verifies wanted, the first of preset %0d",
              far_end.asked_n - first_asked - n, verified, exp_best));
        read_reg(A_VERIFY_KEPT);
        check("verify_kept", read_value === 16'(case_verify[exp_best]),
              $sformatf("VERIFY_KEPT %0d, preset %0d's verify count %0d", read_value, exp_best,
                        case_verify[exp_best]));
        read_reg(A_VERIFY_FIRST);
        check("verify_first", read_value === 16'(exp_second ? case_verify[0] : 0),
              $sformatf("VERIFY_FIRST %0d, %0d wanted", read_value, exp_second ? case_verify[0] : 0));
        check("lookups", far_end.misses == 0, $sformatf("%0d code sets not in the table", far_end.misses));
        check("settle", far_end.settle_breaks == 0,
              $sformatf("a request came %0d word clocks after the pins changed", far_end.fewest_settle));
        check("window", far_end.window_breaks == 0, "the pins changed between a request and its answer");
        check("handshake", far_end.handshake_breaks == 0, "a request rose while bc_valid was high");
        check("request_low", bc_req === 1'b0, "bc_req high after training");
        check("output_enabled", oe === 1'b1 && oe_drops == 0 && cal_en === 1'b0 && cal_en_rises == 0,
              $sformatf("oe %b, %0d drops, %0d calibrations", oe, oe_drops, cal_en_rises));
        check("word_boundary", tap_misaligned == 0, $sformatf("%0d tap changes off a word-clock edge", tap_misaligned));
        ok = 1'b1;
        for (int k = 0; k < 8; k++) begin
            read_count(k);
            if (read_value !== 16'(k < n ? case_counts[k] : 0)) ok = 1'b0;
        end
        check("counts", ok, "a count register differs from the far end's answer");
    endtask

    // CASES: EACH CORNER'S TABLE, BOTH MODES
    task corner_case(input integer corner, input integer mode);
        string name, mode_name;
        mode_name = "long";
        if (mode) mode_name = "short";
        name = {"train_", corner_names[corner], "_", mode_name};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            reset_dut();
            run_to_ready();
            check("ready", dut.ready === 1'b1, "no ready");
            if (mode) write_reg(A_CTRL, 16'h0001);
            repeat (4) @(negedge word_clock);
            take_counts(corner, mode);
            load_far_end();
            clear_monitors();
            train();
            check_trained(corner, mode, case_n, table_reference[corner][mode], 0, 1'b0);
            $display("%s_preset = %0d", name, kept_preset);
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // Training of the typical table with the far end's timing or counts changed
    task timing_case(input string name, input integer latency, input integer release_latency,
                     input integer count_shift);
        integer n, lowest;
        case_begin(name);
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            reset_dut();
            run_to_ready();
            select_mode();
            n = table_n[0][train_mode];
            take_counts(0, train_mode);
            if (count_shift > -1000000) begin
                // verify counts moved so the best preset's sits count_shift above the reference
                expected_pick(n, table_reference[0][train_mode]);
                lowest = case_verify[exp_best];
                for (int k = 0; k < n; k++) begin
                    case_verify[k] = table_reference[0][train_mode] + count_shift + case_verify[k] - lowest;
                    if (case_verify[k] > 65535) case_verify[k] = 65535;
                    if (case_verify[k] < 0) case_verify[k] = 0;
                end
            end
            load_far_end();
            clear_monitors();
            far_end.latency = latency;
            far_end.release_latency = release_latency;
            train();
            check_trained(0, train_mode, n, table_reference[0][train_mode], 0, 1'b0);
            $display("%s_preset = %0d", name, kept_preset);
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // Checks after training that stopped with preset 0 loaded
    task check_stopped(input string why, input bit want_timeout, input integer mode, input bit want_stray,
                       input bit want_fail = 1'b0);
        logic [20:0] want;
        want = table_set[0][mode][0];
        check("finished", dut.train_busy === 1'b0, {"still busy: ", why});
        read_reg(A_TRAIN_STATUS);
        check("status", read_value === 16'({want_stray, 3'd0, want_fail, want_timeout, 1'b0, 1'b0}),
              $sformatf("TRAIN_STATUS %h, timeout %b, fail %b and stray %b alone wanted", read_value,
                        want_timeout, want_fail, want_stray));
        check("pins", taps === want, $sformatf("tap pins %h, preset 0 %h", taps, want));
        read_active(mode[0]);
        check("active_set", active_value === want, $sformatf("active set %h, preset 0 %h", active_value, want));
        check("request_low", bc_req === 1'b0, "bc_req high after training stopped");
        check("output_enabled", oe === 1'b1 && oe_drops == 0, "oe fell");
    endtask

    // CASE: NO ANSWER IN TIME, FROM THE START OR AFTER answered ANSWERS (negative: every answer late)
    // A table of n presets stops answering after n - 1 answers at most.
    task silent_case(input string name, input integer answered, input integer latency);
        case_begin(name);
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            if (answered >= table_n[0][train_mode]) answered = table_n[0][train_mode] - 1;
            start_case(0, 1'b0);
            far_end.answers_left = answered;
            far_end.latency = latency;
            far_end.release_latency = 0;
            train();
            check_stopped("no time-out", 1'b1, train_mode, 1'b0);
            check("requests", far_end.requests == (answered > 0 ? answered : 0) + 1 && far_end.withdrawn == 1,
                  $sformatf("%0d requests, %0d withdrawn", far_end.requests, far_end.withdrawn));
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // CASE: TIE AND TABLE REGISTERS
    // Four sets written through the index and data registers, counts 9, 5, 7, 5: preset 1 wins.
    task tie_case;
        bit ok;
        case_begin("tie");
        reset_dut();
        run_to_ready();
        case_n = 4;
        case_sets[0] = table_set[0][0][0];
        case_sets[1] = {1'b1, 5'd21, 1'b0, 4'd0, 1'b1, 4'd9, 1'b0, 4'd1};
        case_sets[2] = {1'b1, 5'd16, 1'b1, 4'd4, 1'b1, 4'd11, 1'b1, 4'd3};
        case_sets[3] = {1'b0, 5'd2, 1'b0, 4'd15, 1'b1, 4'd15, 1'b0, 4'd15};
        for (int k = 1; k < 4; k++) write_preset(1'b0, k, case_sets[k]);
        ok = 1'b1;
        for (int k = 0; k < 4; k++)
            for (int tap = 0; tap < 4; tap++) begin
                write_reg(A_TABLE_INDEX, 16'((k << 4) | tap));
                read_reg(A_TABLE_DATA);
                if (read_value !== field_value(case_sets[k], tap)) ok = 1'b0;
            end
        check("table_read_back", ok, "a written preset reads back otherwise");
        // Preset counts are held to 1 to 8
        write_reg(A_PRESETS, 16'h0c00);
        read_reg(A_PRESETS);
        check("presets_clamped", read_value === 16'h0801, $sformatf("PRESETS %h after writing 0c00", read_value));
        write_preset_count(4, table_n[0][1]);
        read_reg(A_PRESETS);
        check("presets", read_value === (16'h0004 | 16'(table_n[0][1] << 8)), $sformatf("PRESETS %h", read_value));
        write_reg(A_LONG_REF, 16'd1000);
        read_reg(A_LONG_REF);
        check("reference", read_value === 16'd1000, $sformatf("LONG_REF %h", read_value));
        case_counts[0] = 9;
        case_counts[1] = 5;
        case_counts[2] = 7;
        case_counts[3] = 5;
        for (int k = 0; k < 4; k++) case_verify[k] = 990 + k;
        load_far_end();
        clear_monitors();
        train();
        check_trained(0, 0, 4, 1000, 0, 1'b0);
        $display("tie_preset = %0d", kept_preset);
        case_end();
    endtask

    // CASE: MODE CHANGE DURING TRAINING
    // The other mode's set holds another set beforehand, so only a load of its preset 0 puts it on
    // the pins. The mode changes while the second preset settles, or with the first request open
    // when the mode holds one preset.
    task mode_case;
        logic [20:0] stale;
        integer n, other;
        case_begin("mode_change");
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            n = table_n[0][train_mode];
            other = 1 - train_mode;
            reset_dut();
            run_to_ready();
            select_mode();
            stale = {1'b1, 5'd3, 1'b0, 4'd2, 1'b1, 4'd1, 1'b0, 4'd0};
            for (int tap = 0; tap < 4; tap++)
                write_reg((other ? A_SHORT_PRE2 : A_LONG_PRE2) + 5'(tap), field_value(stale, tap));
            take_counts(0, train_mode);
            load_far_end();
            clear_monitors();
            write_reg(A_TRAIN, 16'h0001);
            train_words = 0;
            while (far_end.answers < (n > 1 ? 1 : 0) && train_words < TRAIN_WORDS) begin
                @(negedge word_clock);
                train_words = train_words + 1;
            end
            while (far_end.requests < 1 && train_words < TRAIN_WORDS) begin
                @(negedge word_clock);
                train_words = train_words + 1;
            end
            repeat (10) @(negedge word_clock);
            check("busy", dut.train_busy === 1'b1, "training not running when the mode changed");
            tap_changes = 0;
            write_reg(A_CTRL, 16'(other));
            repeat (4) @(negedge word_clock);
            check("one_change", tap_changes == 1 && tap_misaligned == 0,
                  $sformatf("%0d changes of the tap pins, %0d off a word-clock edge", tap_changes, tap_misaligned));
            check_stopped("mode change", 1'b0, other, 1'b0);
            read_active(train_mode[0]);
            check("trained_mode_preset0", active_value === table_set[0][train_mode][0],
                  $sformatf("trained mode's set %h, its preset 0 %h", active_value, table_set[0][train_mode][0]));
            repeat (1200) @(negedge word_clock);
            check("no_more_requests", far_end.requests == 1 && far_end.answers == (n > 1 ? 1 : 0),
                  $sformatf("%0d requests and %0d answers", far_end.requests, far_end.answers));
            write_reg(A_CTRL, 16'(train_mode));
            repeat (3) @(negedge word_clock);
            check("trained_mode_again", taps === table_set[0][train_mode][0], $sformatf("tap pins %h", taps));
        end
        case_end();
    endtask

    // CASE: A NEW START DURING TRAINING BEGINS AGAIN FROM PRESET 0
    // The start comes with a request open, after two answers at most.
    task restart_case;
        integer n, answered;
        case_begin("restart");
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            n = table_n[0][train_mode];
            answered = (n > 2) ? 2 : n - 1;
            start_case(0, 1'b0);
            write_reg(A_TRAIN, 16'h0001);
            train_words = 0;
            while ((far_end.answers < answered || far_end.requests <= answered) && train_words < TRAIN_WORDS) begin
                @(negedge word_clock);
                train_words = train_words + 1;
            end
            repeat (10) @(negedge word_clock);
            check("busy", dut.train_busy === 1'b1, "training not running at the new start");
            train();
            check_trained(0, train_mode, n, table_reference[0][train_mode], answered, 1'b0);
        end
        case_end();
    endtask

    // CASE: START BEFORE READY
    // A start written before ready is dropped: no request follows, and training needs a new start.
    task early_case;
        case_begin("before_ready");
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            take_counts(0, 0);
            reset_dut();
            load_far_end();
            repeat (20) @(negedge word_clock);
            check("calibrating", cal_en === 1'b1 && dut.ready === 1'b0, "not in calibration");
            write_reg(A_TRAIN, 16'h0001);
            run_to_ready();
            repeat (600) @(negedge word_clock);
            check("ready", dut.ready === 1'b1, "no ready");
            check("no_request", far_end.requests == 0 && bc_req === 1'b0,
                  $sformatf("%0d requests", far_end.requests));
            read_reg(A_TRAIN_STATUS);
            check("status", read_value === 16'h0000, $sformatf("TRAIN_STATUS %h", read_value));
            check("pins", taps === table_set[0][0][0], $sformatf("tap pins %h", taps));
            clear_monitors();
            train();
            check_trained(0, 0, case_n, table_reference[0][0], 0, 1'b0);
        end
        case_end();
    endtask

    // CASE: A LATE ANSWER AFTER A TIME-OUT MEETS A NEW RUN
    // The far end answers preset 1 of the first run 1200 word clocks after its request, past the
    // time-out, and a new run starts as soon as the first has stopped, so the late answer comes
    // while the new run's preset 0 request is open. A mode of one preset gets a second one written.
    task add_second_preset;
        case_n = 2;
        case_sets[1] = {1'b1, 5'd21, 1'b0, 4'd0, 1'b1, 4'd9, 1'b0, 4'd1};
        case_counts[1] = case_counts[0] + 1;
        case_verify[1] = case_verify[0] + 1;
        write_preset(train_mode[0], 1, case_sets[1]);
        if (train_mode) write_preset_count(table_n[0][0], 2);
        else            write_preset_count(2, table_n[0][1]);
    endtask

    // Ready in the trained mode with the corner's table in the far end
    task start_case(input integer corner, input bit two_presets);
        reset_dut();
        run_to_ready();
        select_mode();
        take_counts(corner, train_mode);
        if (two_presets && case_n < 2) add_second_preset();
        load_far_end();
        clear_monitors();
    endtask

    task late_restart_case(input integer corner);
        string name;
        name = {"late_answer_restart_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            start_case(corner, 1'b1);
            far_end.late_request = 1;
            far_end.late_latency = 1200;
            write_reg(A_TRAIN, 16'h0001);
            wait_idle();
            check("first_run_timeout", dut.train_busy === 1'b0 && dut.train_timeout === 1'b1,
                  "the first run did not end on its time-out");
            check("late_pending", far_end.answers == 1 && far_end.late_answers == 0,
                  $sformatf("%0d answers when the first run stopped, 1 wanted", far_end.answers));
            train();
            check_trained(corner, train_mode, case_n, table_reference[corner][train_mode], 2, 1'b1);
            check("late_met_new_run", far_end.late_answers == 1 && far_end.crossed == 1,
                  $sformatf("%0d late answers, %0d of them during the new run's request", far_end.late_answers,
                            far_end.crossed));
            check("no_request_dropped", far_end.withdrawn == 0,
                  $sformatf("%0d requests dropped before their answer", far_end.withdrawn));
            $display("%s_preset = %0d", name, kept_preset);
        end
        case_end();
    endtask

    // CASE: bc_valid HELD HIGH AFTER THE FIRST ANSWER
    // The wait for bc_valid to fall before the next request shares that request's time-out, so
    // training must end with train_timeout and preset 0 and never raise a second request.
    task valid_stuck_case;
        case_begin("valid_stuck");
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            start_case(0, 1'b1);
            far_end.latency = 300;
            far_end.release_latency = 1 << 30;
            train();
            check_stopped("no time-out", 1'b1, train_mode, 1'b0);
            check("one_request", far_end.requests == 1 && far_end.handshake_breaks == 0,
                  $sformatf("%0d requests, %0d raised while bc_valid was high", far_end.requests,
                            far_end.handshake_breaks));
            $display("valid_stuck_word_clocks = %0d", train_words);
        end
        case_end();
    endtask

    // CASE: MODE CHANGE IN THE MIDDLE OF A COUNT WINDOW
    // The mode changes 150 word clocks into the window of the first request, and training of the
    // new mode starts at once. The far end still answers the old mode's request at its latency,
    // while the new mode's first request is open.
    task window_mode_case(input integer corner);
        string name;
        integer other;
        name = {"mode_change_in_window_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            other = 1 - train_mode;
            reset_dut();
            run_to_ready();
            select_mode();
            take_counts(corner, other);
            load_far_end();
            add_other_mode(corner, train_mode);
            clear_monitors();
            far_end.late_request = 0;
            far_end.late_latency = far_end.latency;
            write_reg(A_TRAIN, 16'h0001);
            train_words = 0;
            while (far_end.requests < 1 && train_words < TRAIN_WORDS) begin
                @(negedge word_clock);
                train_words = train_words + 1;
            end
            repeat (150) @(negedge word_clock);
            check("in_window", dut.train_busy === 1'b1 && bc_req === 1'b1 && far_end.answers == 0,
                  "no request open when the mode changed");
            write_reg(A_CTRL, 16'(other));
            @(negedge word_clock);
            check("stopped", dut.train_busy === 1'b0 && bc_req === 1'b0 && dut.train_timeout === 1'b0,
                  "training did not stop on the mode change");
            train();
            check_trained(corner, other, case_n, table_reference[corner][other], 1, 1'b1);
            check("old_answer_met_new_run", far_end.late_answers == 1 && far_end.crossed == 1,
                  $sformatf("%0d answers to the old mode, %0d of them during the new mode's request",
                            far_end.late_answers, far_end.crossed));
            check("no_request_dropped", far_end.withdrawn == 0,
                  $sformatf("%0d requests dropped before their answer", far_end.withdrawn));
            $display("%s_preset = %0d", name, kept_preset);
        end
        case_end();
    endtask

    // CASE: AN ANSWER WITH ANOTHER TAG
    // The far end answers preset 1 (preset 0 in a mode of one) with the tag of the same preset of
    // the other mode. Training ignores it and times out with preset 0 loaded.
    task other_tag_case(input integer corner);
        string name;
        integer wrong;
        bit ok;
        name = {"other_tag_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            start_case(corner, 1'b0);
            wrong = (case_n > 1) ? 1 : 0;
            far_end.other_tag_answer = wrong;
            far_end.other_tag = 5'b01000;
            train();
            check_stopped("an answer with another tag was taken", 1'b1, train_mode, 1'b1);
            check("requests", far_end.requests == wrong + 1 && far_end.answers == wrong + 1 && far_end.withdrawn == 0,
                  $sformatf("%0d requests, %0d answers, %0d withdrawn", far_end.requests, far_end.answers,
                            far_end.withdrawn));
            ok = 1'b1;
            for (int k = 0; k < 8; k++) begin
                read_count(k);
                if (read_value !== 16'(k < wrong ? case_counts[k] : 0)) ok = 1'b0;
            end
            check("counts", ok, "a count register holds a count of an answer with another tag");
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // CASE: A FAILED VERIFY IN EITHER MODE
    // The best preset's verify count is moved one above the reference, and preset 0's one below it
    // (first) or equal to it (tie). train_fail is set with preset 0 or the best preset loaded. Where
    // the table's smallest count is preset 0's, preset 0 is moved one count above the next smallest,
    // so that preset 0 is verified second.
    task verify_fail_case(input integer corner, input integer mode, input bit first);
        string name, mode_name;
        integer lowest;
        mode_name = "long";
        if (mode) mode_name = "short";
        name = {"verify_fail_", corner_names[corner], "_", mode_name, first ? "_first" : "_tie"};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            reset_dut();
            run_to_ready();
            if (mode) write_reg(A_CTRL, 16'h0001);
            repeat (4) @(negedge word_clock);
            take_counts(corner, mode);
            expected_pick(case_n, table_reference[corner][mode]);
            if (exp_best == 0 && case_n > 1) begin
                lowest = case_counts[1];
                for (int k = 2; k < case_n; k++) if (case_counts[k] < lowest) lowest = case_counts[k];
                case_counts[0] = lowest + 1;
                expected_pick(case_n, table_reference[corner][mode]);
            end
            case_verify[exp_best] = table_reference[corner][mode] + 1;
            if (exp_best != 0) case_verify[0] = first ? case_verify[exp_best] - 1 : case_verify[exp_best];
            load_far_end();
            clear_monitors();
            train();
            check_trained(corner, mode, case_n, table_reference[corner][mode], 0, 1'b0);
            check("failed", exp_fail && dut.train_fail === 1'b1, "no train_fail after a verify above the reference");
            check("second_verify", exp_second || case_n == 1, $sformatf("the ranking kept preset %0d, so preset 0 was not verified",
                  exp_best));
            $display("%s_preset = %0d", name, kept_preset);
            $display("%s_best = %0d", name, exp_best);
        end
        case_end();
    endtask

    // CASE: A VERIFY ANSWER WITHOUT THE VERIFY BIT
    // The far end answers the verify request with the verify bit cleared. Training ignores it and
    // flags it, then times out with preset 0 loaded, or takes the far end's second answer with the
    // proper tag (answer).
    task verify_other_bit_case(input integer corner, input bit answer);
        string name;
        bit ok;
        name = {"verify_other_bit_", answer ? "answer_" : "timeout_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            start_case(corner, 1'b0);
            far_end.other_tag_answer = case_n;
            far_end.other_tag = 5'b10000;
            far_end.other_tag_retry = answer;
            train();
            if (answer) begin
                check_trained(corner, train_mode, case_n, table_reference[corner][train_mode], 0, 1'b1);
                check("second_answer", far_end.retried == 1 && far_end.withdrawn == 0,
                      $sformatf("%0d answers with another tag, %0d requests withdrawn", far_end.retried,
                                far_end.withdrawn));
                $display("%s_preset = %0d", name, kept_preset);
            end else begin
                check_stopped("an answer without the verify bit was taken", 1'b1, train_mode, 1'b1);
                check("requests", far_end.requests == case_n + 1 && far_end.answers == case_n + 1
                      && far_end.withdrawn == 0, $sformatf("%0d requests, %0d answers, %0d withdrawn",
                      far_end.requests, far_end.answers, far_end.withdrawn));
                read_reg(A_VERIFY_KEPT);
                ok = read_value === 16'd0;
                read_reg(A_VERIFY_FIRST);
                check("verify_counts", ok && read_value === 16'd0, "a verify count register holds the ignored answer");
            end
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // CASE: NO ANSWER TO THE VERIFY REQUEST
    task verify_timeout_case(input integer corner);
        string name;
        bit ok;
        name = {"verify_timeout_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            start_case(corner, 1'b0);
            far_end.answers_left = case_n;
            train();
            check_stopped("no time-out", 1'b1, train_mode, 1'b0);
            check("requests", far_end.requests == case_n + 1 && far_end.withdrawn == 1 && far_end.verifies == 0,
                  $sformatf("%0d requests, %0d withdrawn, %0d verify answers", far_end.requests, far_end.withdrawn,
                            far_end.verifies));
            ok = 1'b1;
            for (int k = 0; k < 8; k++) begin
                read_count(k);
                if (read_value !== 16'(k < case_n ? case_counts[k] : 0)) ok = 1'b0;
            end
            check("counts", ok, "a count register differs from the far end's ranking answer");
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // A failed verify of a preset other than 0: the corner's counts of the trained mode (a second
    // preset written in a mode of one), preset 0's count moved one above the smallest where it ranks
    // first, and the best preset's verify count one above the reference
    task fail_first_verify(input integer corner);
        integer lowest;
        start_case(corner, 1'b1);
        expected_pick(case_n, table_reference[corner][train_mode]);
        if (exp_best == 0) begin
            lowest = case_counts[1];
            for (int k = 2; k < case_n; k++) if (case_counts[k] < lowest) lowest = case_counts[k];
            case_counts[0] = lowest + 1;
            expected_pick(case_n, table_reference[corner][train_mode]);
        end
        case_verify[exp_best] = table_reference[corner][train_mode] + 1;
        load_far_end();
    endtask

    // CASE: MODE CHANGE DURING THE VERIFY
    // The mode changes with a verify request open, the best preset's (first) or, after a failed
    // verify, preset 0's (second). Training stops with no flag and the new mode's preset 0 on the
    // pins.
    task verify_mode_case(input integer corner, input bit second);
        string name;
        integer other, verified;
        name = "verify_mode_change";
        if (second) name = {"verify_mode_change_second_", corner_names[corner]};
        verified = second ? 1 : 0;
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            other = 1 - train_mode;
            if (second) begin
                fail_first_verify(corner);
            end else begin
                start_case(corner, 1'b0);
                expected_pick(case_n, table_reference[corner][train_mode]);
            end
            write_reg(A_TRAIN, 16'h0001);
            train_words = 0;
            // The wait also ends when training stops, so a run that never reaches this verify is not held
            // for TRAIN_WORDS.
            while (!(dut.train_verifying === 1'b1 && bc_req === 1'b1 && far_end.requests == case_n + 1 + verified)
                   && (dut.train_busy === 1'b1 || train_words < 4) && train_words < TRAIN_WORDS) begin
                @(negedge word_clock);
                train_words = train_words + 1;
            end
            repeat (100) @(negedge word_clock);
            read_reg(A_TRAIN_STATUS);
            check("verifying", read_value[8] === 1'b1 && read_value[0] === 1'b1 && read_value[3] === second
                  && bc_req === 1'b1 && open_tag === {1'b1, train_mode[0], second ? 3'd0 : 3'(exp_best)},
                  $sformatf("TRAIN_STATUS %h and tag %b with the verify request open", read_value, open_tag));
            write_reg(A_CTRL, 16'(other));
            repeat (4) @(negedge word_clock);
            check_stopped("mode change", 1'b0, other, 1'b0);
            read_active(train_mode[0]);
            check("trained_mode_preset0", active_value === table_set[corner][train_mode][0],
                  $sformatf("trained mode's set %h, its preset 0 %h", active_value, table_set[corner][train_mode][0]));
            repeat (1200) @(negedge word_clock);
            check("no_more_requests", far_end.requests == case_n + 1 + verified,
                  $sformatf("%0d requests, %0d wanted", far_end.requests, case_n + 1 + verified));
        end
        case_end();
    endtask

    // CASE: NO ANSWER TO PRESET 0'S VERIFY AFTER A FAILED VERIFY
    // Training ends on the time-out with train_fail still set, because the ranked set did fail its
    // verify, and preset 0 loaded.
    task verify_second_timeout_case(input integer corner);
        string name;
        bit ok;
        name = {"verify_second_timeout_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            fail_first_verify(corner);
            far_end.answers_left = case_n + 1;
            train();
            check_stopped("no time-out", 1'b1, train_mode, 1'b0, 1'b1);
            check("requests", far_end.requests == case_n + 2 && far_end.withdrawn == 1 && far_end.verifies == 1
                  && open_tag === {1'b1, train_mode[0], 3'd0},
                  $sformatf("%0d requests, %0d withdrawn, %0d verify answers, last tag %b", far_end.requests,
                            far_end.withdrawn, far_end.verifies, open_tag));
            read_reg(A_VERIFY_KEPT);
            check("verify_kept", read_value === 16'(case_verify[exp_best]),
                  $sformatf("VERIFY_KEPT %0d, preset %0d's verify count %0d", read_value, exp_best,
                            case_verify[exp_best]));
            read_reg(A_VERIFY_FIRST);
            check("verify_first", read_value === 16'd0, $sformatf("VERIFY_FIRST %0d after no answer", read_value));
            ok = 1'b1;
            for (int k = 0; k < 8; k++) begin
                read_count(k);
                if (read_value !== 16'(k < case_n ? case_counts[k] : 0)) ok = 1'b0;
            end
            check("counts", ok, "a count register differs from the far end's ranking answer");
            $display("%s_word_clocks = %0d", name, train_words);
        end
        case_end();
    endtask

    // CASE: A FAILED VERIFY OF PRESET 0 RANKED FIRST
    // Preset 0's count is moved to 0 and its verify count one above the reference. Training ends
    // with train_done and train_fail after one verify request, and VERIFY_FIRST stays 0.
    task verify_fail_preset0_case(input integer corner);
        string name;
        name = {"verify_fail_preset0_", corner_names[corner]};
        case_begin(name);
        check("table", table_ok[corner], {"no readable count table of ", corner_names[corner]});
        if (table_ok[corner]) begin
            start_case(corner, 1'b0);
            case_counts[0] = 0;
            case_verify[0] = table_reference[corner][train_mode] + 1;
            load_far_end();
            train();
            check_trained(corner, train_mode, case_n, table_reference[corner][train_mode], 0, 1'b0);
            check("failed", exp_best == 0 && exp_fail && !exp_second && dut.train_fail === 1'b1
                  && dut.train_done === 1'b1, "no train_done and train_fail after preset 0's verify");
            check("one_verify", far_end.verifies == 1 && far_end.requests == case_n + 1,
                  $sformatf("%0d verify answers, %0d requests", far_end.verifies, far_end.requests));
            $display("%s_preset = %0d", name, kept_preset);
        end
        case_end();
    endtask

    // CASE: EIGHT PRESETS WITH COUNTS OF THREE SAMPLING PHASES
    // Eight long presets written through the table registers, counts up to 3 x 4096 and the
    // smallest on the last preset.
    task eight_case;
        case_begin("eight_presets");
        reset_dut();
        run_to_ready();
        case_n = 8;
        case_sets[0] = table_set[0][0][0];
        for (int k = 1; k < 8; k++) begin
            case_sets[k] = written_set(k);
            write_preset(1'b0, k, case_sets[k]);
        end
        write_preset_count(8, table_n[0][1]);
        write_reg(A_LONG_REF, 16'd12288);
        case_counts[0] = 12288;
        case_counts[1] = 12000;
        case_counts[2] = 9001;
        case_counts[3] = 12287;
        case_counts[4] = 6000;
        case_counts[5] = 8191;
        case_counts[6] = 12288;
        case_counts[7] = 5999;
        for (int k = 0; k < 8; k++) case_verify[k] = 12288 - 1000 * k;
        load_far_end();
        clear_monitors();
        train();
        check_trained(0, 0, 8, 12288, 0, 1'b0);
        $display("eight_presets_preset = %0d", kept_preset);
        $display("eight_presets_word_clocks = %0d", train_words);
        case_end();
    endtask

    // CASE: ONE PRESET
    task one_case;
        case_begin("one_preset");
        check("table", table_ok[0], "no readable count table of tt");
        if (table_ok[0]) begin
            reset_dut();
            run_to_ready();
            take_counts(0, 0);
            case_n = 1;
            write_preset_count(1, table_n[0][1]);
            load_far_end();
            clear_monitors();
            train();
            check_trained(0, 0, 1, table_reference[0][0], 0, 1'b0);
            $display("one_preset_preset = %0d", kept_preset);
        end
        case_end();
    endtask

    // MAIN
    initial #10 rst_n = 1'b0;

    initial begin
        string path;
        bit ok;
        corner_names[0] = "tt";
        corner_names[1] = "slow";
        corner_names[2] = "fast";
        case_begin("train_setup");
        ok = $value$plusargs("figures=%s", path);
        if (ok) model.load(path, ok);
        check("figures", ok, "no readable +figures file");
        model.r_ext_pd = model.r_ext_file;
        model.r_ext_pu = model.r_ext_file;
        model.valid_on = 1'b1;
        for (int k = 0; k < 3; k++) begin
            table_ok[k] = 1'b0;
            if ($value$plusargs({"table_", corner_names[k], "=%s"}, path)) read_table(k, path);
            check({"table_", corner_names[k]}, table_ok[k], {"no readable count table of ", corner_names[k]});
        end
        if (table_ok[0] && table_n[0][1] > table_n[0][0]) train_mode = 1;
        $display("train_mode = %0d", train_mode);
        case_end();

        for (int k = 0; k < 3; k++) begin
            corner_case(k, 0);
            corner_case(k, 1);
        end
        timing_case("late", 1023, 0, -1000000);
        timing_case("stale", 300, 600, -1000000);
        timing_case("fail", 300, 80, 1);
        timing_case("fail_edge", 300, 80, 0);
        silent_case("silent", 0, 300);
        silent_case("too_late", -1, 1024);
        silent_case("stops_answering", 2, 300);
        tie_case();
        mode_case();
        restart_case();
        early_case();
        for (int k = 0; k < 3; k++) begin
            late_restart_case(k);
            window_mode_case(k);
            other_tag_case(k);
        end
        for (int k = 0; k < 3; k++) begin
            for (int mode = 0; mode < 2; mode++) begin
                verify_fail_case(k, mode, 1'b1);
                verify_fail_case(k, mode, 1'b0);
            end
            verify_other_bit_case(k, 1'b0);
            verify_other_bit_case(k, 1'b1);
            verify_timeout_case(k);
            verify_second_timeout_case(k);
            verify_mode_case(k, 1'b1);
            verify_fail_preset0_case(k);
        end
        verify_mode_case(0, 1'b0);
        valid_stuck_case();
        eight_case();
        one_case();

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $display("bench done");
        $finish;
    end

    // Watchdog: a hang is a failure, never a pass
    initial begin
        #(2_000_000_000);
        $display("FATAL bench hung at %0t ps in case %s", $time, case_name);
        $finish;
    end

endmodule
