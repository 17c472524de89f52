// Logic top: registers, calibration, sequencer, training, PRBS generator and checker, gearbox, cal_ck.
`timescale 1ps/1ps

// COMPARATOR CLOCK
// The word clock is ck312 halved. cal_ck rises on the ck312 edge where the word clock falls, 3.2 ns
// before the word-clock edge on which tx_zcal samples cal_out and cal_valid, and falls on the next
// falling edge of ck312, 1.6 ns after that sample: cal_ck = ck312 | ~word_clock, gated by an enable
// that changes on the falling ck312 edge while the word clock is high, when that term is low, so
// the gate never cuts a pulse. The enable takes cal_en as it stands after the word clock rose.
// cal_en itself comes from behind the word clock tree, too late for a falling edge 1.6 ns after
// the rise, so its next value is taken one ck312 period earlier, while the word clock is low, and
// passed on. word_phase, a copy of the divider on ck312, stands for the word clock here for the
// same reason.
module tx_calck (
    input  logic ck312,
    input  logic rst_n,
    input  logic word_phase,
    input  logic cal_en_next,
    output logic cal_ck
);

    logic armed;
    logic enable;

    always_ff @(negedge ck312 or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b0;
            enable <= 1'b0;
        end else if (word_phase) begin
            enable <= armed;
        end else begin
            armed <= cal_en_next;
        end
    end

    assign cal_ck = enable & (ck312 | ~word_phase);

endmodule


module tx_logic (
    input  logic        ck312,
    input  logic        rst_n,          // release synchronous to ck312
    // CORE
    input  logic [15:0] word,           // core word, launched on the rising word clock
    output logic        word_clock,
    // REGISTER PORT (word clock)
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    // PRBS CHECKER INPUT (a received word, any bit offset)
    input  logic [15:0] check_word,
    // TO TX_SLICE
    output logic [7:0]  d,
    output logic [3:0]  pre2_m,
    output logic        pre2_s,
    output logic [3:0]  pre1_m,
    output logic        pre1_s,
    output logic [3:0]  post1_m,
    output logic        post1_s,
    output logic [4:0]  post2_m,
    output logic        post2_s,
    output logic [5:0]  zpu,
    output logic [5:0]  zpd,
    output logic        oe,
    output logic        cal_en,
    output logic        cal_pu,
    output logic        cal_ck,
    // FROM TX_SLICE
    input  logic        cal_out,
    input  logic        cal_valid,
    // BACK CHANNEL (word clock)
    output logic        bc_req,
    output logic [4:0]  bc_tag,         // {verify, mode, preset} of the request
    input  logic        bc_valid,
    input  logic [15:0] bc_count,
    input  logic [4:0]  bc_count_tag    // tag of the request that bc_count answers
);

    localparam logic [14:0] PRBS_SEED = 15'h7fff;

    // REGISTERS
    logic        mode;
    logic [20:0] long_set, short_set, taps;
    logic        trim_override;
    logic [5:0]  trim_zpu, trim_zpd;
    logic        prbs_enable, prbs_pattern, check_clear;
    logic        ready, step_timeout;
    logic        check_lock;
    logic [15:0] error_count;
    logic [5:0]  zcal_zpu, zcal_zpd;
    logic        cal_fail, cal_timeout;
    logic        zcal_start, zcal_busy, zcal_done;
    logic [2:0]  step;
    logic        cal_en_next;
    logic        word_phase;
    logic        mode_next, train_start;
    logic [3:0]  presets_long, presets_short;
    logic [15:0] reference_long, reference_short;
    logic        load_long, load_short, load_first, count_clear, count_we;
    logic [2:0]  load_preset, train_preset;
    logic        train_busy, train_done, train_timeout, train_fail, train_stray, train_verifying;
    logic [15:0] verify_kept, verify_first;

    tx_regs regs (
        .clk(word_clock), .rst_n(rst_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
        .rdata(reg_rdata), .mode(mode), .long_set(long_set), .short_set(short_set),
        .trim_override(trim_override), .trim_zpu(trim_zpu), .trim_zpd(trim_zpd),
        .prbs_enable(prbs_enable), .prbs_pattern(prbs_pattern), .check_clear(check_clear),
        .ready(ready), .cal_fail(cal_fail), .cal_timeout(cal_timeout), .step_timeout(step_timeout),
        .check_lock(check_lock), .error_count(error_count), .zpu_found(zcal_zpu),
        .zpd_found(zcal_zpd), .mode_next(mode_next), .train_start(train_start),
        .presets_long(presets_long), .presets_short(presets_short),
        .reference_long(reference_long), .reference_short(reference_short),
        .load_long(load_long), .load_short(load_short), .load_first(load_first),
        .load_preset(load_preset), .count_clear(count_clear), .count_we(count_we), .count_index(train_preset),
        .count_value(bc_count), .train_busy(train_busy), .train_done(train_done),
        .train_timeout(train_timeout), .train_fail(train_fail), .train_stray(train_stray),
        .train_verifying(train_verifying), .train_preset(train_preset), .verify_kept(verify_kept),
        .verify_first(verify_first)
    );

    // TRAINING
    tx_train train (
        .clk(word_clock), .rst_n(rst_n), .start(train_start), .ready(ready), .mode_next(mode_next),
        .presets_long(presets_long), .presets_short(presets_short),
        .reference_long(reference_long), .reference_short(reference_short), .bc_req(bc_req),
        .bc_tag(bc_tag), .bc_valid(bc_valid), .bc_count(bc_count), .bc_count_tag(bc_count_tag),
        .load_long(load_long), .load_short(load_short), .load_first(load_first), .load_preset(load_preset),
        .count_clear(count_clear), .count_we(count_we), .verify_kept(verify_kept),
        .verify_first(verify_first), .busy(train_busy), .done(train_done), .timeout(train_timeout),
        .fail(train_fail), .stray(train_stray), .verifying(train_verifying), .preset(train_preset)
    );

    // CALIBRATION AND SEQUENCE
    tx_zcal zcal (
        .clk(word_clock), .rst_n(rst_n), .start(zcal_start), .cal_out(cal_out),
        .cal_valid(cal_valid), .zpu(zcal_zpu), .zpd(zcal_zpd), .cal_pu(cal_pu), .busy(zcal_busy),
        .done(zcal_done), .cal_fail(cal_fail), .cal_timeout(cal_timeout)
    );

    tx_seq seq (
        .clk(word_clock), .rst_n(rst_n), .mode(mode), .long_set(long_set), .short_set(short_set),
        .zcal_done(zcal_done), .zcal_start(zcal_start), .cal_en(cal_en), .cal_en_next(cal_en_next),
        .taps(taps), .oe(oe),
        .ready(ready), .step_timeout(step_timeout), .step(step)
    );

    tx_calck calck (
        .ck312(ck312), .rst_n(rst_n), .word_phase(word_phase), .cal_en_next(cal_en_next),
        .cal_ck(cal_ck)
    );

    // The trim override acts outside calibration only, since the replicas share the trim pins.
    assign zpu = (trim_override && !cal_en) ? trim_zpu : zcal_zpu;
    assign zpd = (trim_override && !cal_en) ? trim_zpd : zcal_zpd;

    assign {post2_s, post2_m, post1_s, post1_m, pre1_s, pre1_m, pre2_s, pre2_m} = taps;

    // DATA PATH
    // The PRBS block is held in reset while it is off, so that each enable starts the generator
    // from its seed and the checker from its hunt; change the pattern with the enable low.
    logic        prbs_on;
    logic        prbs_rst_n;
    logic [15:0] prbs_word;
    logic [15:0] line_word;

    always_ff @(posedge word_clock or negedge rst_n) begin
        if (!rst_n)
            prbs_on <= 1'b0;
        else
            prbs_on <= prbs_enable;
    end

    assign prbs_rst_n = rst_n & prbs_on;

    // The received word is registered before the checker, because the checker's error count
    // takes most of a word clock and the port adds 1 ns ahead of it.
    logic [15:0] received_word;

    always_ff @(posedge word_clock or negedge rst_n) begin
        if (!rst_n)
            received_word <= '0;
        else
            received_word <= check_word;
    end

    tx_prbs prbs (
        .clk(word_clock), .rst_n(prbs_rst_n), .pattern(prbs_pattern), .seed(PRBS_SEED),
        .word(prbs_word), .check_word(received_word), .check_clear(check_clear),
        .check_lock(check_lock), .error_count(error_count)
    );

    // The line word is registered on the word clock, so that the crossing into the gearbox on
    // ck312 starts at a register. The word-clock tree reaches its registers about 2 ns after ck312
    // at the slow corner, and that crossing has one ck312 period.
    always_ff @(posedge word_clock or negedge rst_n) begin
        if (!rst_n)
            line_word <= '0;
        else
            line_word <= prbs_on ? prbs_word : word;
    end

    tx_gearbox gearbox (
        .ck312(ck312), .rst_n(rst_n), .word(line_word), .word_clock(word_clock),
        .word_phase(word_phase), .d(d)
    );

endmodule
