// Training: ranks each preset of the mode on the far end's back-channel count, then verifies the best.
`timescale 1ps/1ps

module tx_train #(
    parameter int SETTLE_CLOCKS  = 64,
    parameter int TIMEOUT_CLOCKS = 1024
) (
    input  logic        clk,            // word clock
    input  logic        rst_n,
    input  logic        start,          // one word clock, from a write of TRAIN
    input  logic        ready,
    input  logic        mode_next,      // the mode after this word clock, 0 long, 1 short
    input  logic [3:0]  presets_long,   // preset count of each mode, 1 to 8
    input  logic [3:0]  presets_short,
    input  logic [15:0] reference_long, // verify reference count of each mode
    input  logic [15:0] reference_short,
    // BACK CHANNEL
    output logic        bc_req,
    output logic [4:0]  bc_tag,         // {verify, mode, preset} of the request
    input  logic        bc_valid,
    input  logic [15:0] bc_count,
    input  logic [4:0]  bc_count_tag,   // tag of the request that bc_count answers
    // TO TX_REGS
    output logic        load_long,      // table entry into the mode's active set
    output logic        load_short,
    output logic        load_first,     // preset 0, in place of load_preset
    output logic [2:0]  load_preset,
    output logic        count_clear,
    output logic        count_we,       // stores bc_count as the count of preset
    output logic [15:0] verify_kept,    // verify count of the ranking's best preset
    output logic [15:0] verify_first,   // preset 0's count in the second verify, 0 without one
    // STATUS
    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic        fail,
    output logic        stray,          // an answer with another tag met the open request
    output logic        verifying,      // the open or next request is a verify request
    output logic [2:0]  preset          // on trial while busy, then the one kept
);

    localparam logic [2:0] S_IDLE    = 3'd0;
    localparam logic [2:0] S_LOAD    = 3'd1;
    localparam logic [2:0] S_SETTLE  = 3'd2;
    localparam logic [2:0] S_RELEASE = 3'd3;     // waits for bc_valid low before the request
    localparam logic [2:0] S_REQUEST = 3'd4;
    localparam logic [2:0] S_CHOOSE  = 3'd5;     // loads the best preset for its verify
    localparam logic [2:0] S_FINISH  = 3'd6;     // loads the smaller verify count of the two

    logic [2:0]  state;
    logic [10:0] count;
    logic        trained_mode;
    logic [15:0] best_count;
    logic [2:0]  best_preset;
    logic        second;                    // preset 0's verify after the best preset's failed

    logic        begin_run;
    logic        abort;
    logic        waited_out;
    logic        matched;
    logic        answer;
    logic        last_preset;
    logic        better;
    logic        too_high;
    logic        first_wins;
    logic [3:0]  preset_total;
    logic [15:0] reference;

    assign busy         = state != S_IDLE;
    assign begin_run    = start && ready;
    assign abort        = busy && (mode_next != trained_mode);
    assign waited_out   = count == 11'(TIMEOUT_CLOCKS - 1);
    assign preset_total = trained_mode ? presets_short : presets_long;
    assign reference    = trained_mode ? reference_short : reference_long;
    assign last_preset  = {1'b0, preset} + 4'd1 >= preset_total;
    assign better       = bc_count < best_count;
    assign too_high     = bc_count > reference;
    assign first_wins   = verify_first < verify_kept;

    // TAG CHECK
    // Only an answer that carries the open request's tag is taken. Any other stores no count and
    // moves to no other preset, and the wait runs on to its own time-out, so a late answer to an
    // earlier preset or to the other mode is never booked to the request now open. The verify bit
    // keeps a late ranking answer of the best preset or of preset 0 from passing as its verify count.
    assign bc_tag  = {verifying, trained_mode, preset};
    assign matched = bc_count_tag == bc_tag;
    assign answer  = bc_req && bc_valid && matched;

    // LOADS
    // A mode change loads preset 0 into both modes on the edge that changes the mode, so the pins
    // never show the new mode's previous set. A time-out loads preset 0 into the trained mode. Both
    // come late in the word clock from the register port or bc_valid, so they select preset 0
    // through load_first, behind the table's own multiplexer.
    logic stepped;
    logic timed_out;

    assign stepped     = !abort && (state == S_LOAD || state == S_CHOOSE || state == S_FINISH);
    assign timed_out   = !abort && (state == S_RELEASE || state == S_REQUEST) && waited_out && !answer;
    assign load_first  = abort || timed_out;
    assign load_long   = abort || ((stepped || timed_out) && !trained_mode);
    assign load_short  = abort || ((stepped || timed_out) && trained_mode);
    assign load_preset = (state == S_CHOOSE || (state == S_FINISH && !first_wins)) ? best_preset
                       : (state == S_FINISH) ? 3'd0 : preset;
    assign count_clear = begin_run;
    assign count_we    = !abort && !begin_run && state == S_REQUEST && answer && !verifying;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_IDLE;
            count        <= '0;
            trained_mode <= 1'b0;
            best_count   <= '0;
            best_preset  <= '0;
            preset       <= '0;
            verifying    <= 1'b0;
            second       <= 1'b0;
            verify_kept  <= '0;
            verify_first <= '0;
            bc_req       <= 1'b0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            fail         <= 1'b0;
        end else if (begin_run) begin
            // A start during training begins again from preset 0
            state        <= S_LOAD;
            count        <= '0;
            trained_mode <= mode_next;
            preset       <= '0;
            verifying    <= 1'b0;
            second       <= 1'b0;
            verify_kept  <= '0;
            verify_first <= '0;
            bc_req       <= 1'b0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            fail         <= 1'b0;
        end else if (abort) begin
            // train_fail goes too, so a stopped run shows none of done, timeout and fail
            state     <= S_IDLE;
            preset    <= '0;
            verifying <= 1'b0;
            bc_req    <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (state)
                S_LOAD: begin
                    count <= '0;
                    state <= S_SETTLE;
                end

                S_SETTLE: begin
                    if (count == 11'(SETTLE_CLOCKS)) begin
                        count <= '0;
                        state <= S_RELEASE;
                    end else begin
                        count <= count + 11'd1;
                    end
                end

                // One time-out covers the wait for the previous answer to drop and the new answer.
                S_RELEASE, S_REQUEST: begin
                    count <= count + 11'd1;
                    if (state == S_RELEASE && !bc_valid) begin
                        bc_req <= 1'b1;
                        state  <= S_REQUEST;
                    end
                    if (answer) begin
                        bc_req <= 1'b0;
                        if (!verifying) begin
                            if (preset == 3'd0 || better) begin
                                best_count  <= bc_count;
                                best_preset <= preset;
                            end
                            if (last_preset) begin
                                state <= S_CHOOSE;
                            end else begin
                                preset <= preset + 3'd1;
                                state  <= S_LOAD;
                            end
                        end else if (second) begin
                            verify_first <= bc_count;
                            state        <= S_FINISH;
                        end else begin
                            verify_kept <= bc_count;
                            if (too_high)
                                fail <= 1'b1;
                            if (too_high && preset != 3'd0) begin
                                second <= 1'b1;
                                preset <= '0;
                                state  <= S_LOAD;
                            end else begin
                                verifying <= 1'b0;
                                done      <= 1'b1;
                                state     <= S_IDLE;
                            end
                        end
                    end else if (waited_out) begin
                        bc_req    <= 1'b0;
                        timeout   <= 1'b1;
                        preset    <= '0;
                        verifying <= 1'b0;
                        state     <= S_IDLE;
                    end
                end

                // The best preset is loaded and settles before its verify request.
                S_CHOOSE: begin
                    count     <= '0;
                    preset    <= best_preset;
                    verifying <= 1'b1;
                    state     <= S_SETTLE;
                end

                // Preset 0 stays on a smaller verify count, the best preset comes back on a tie.
                S_FINISH: begin
                    preset    <= first_wins ? 3'd0 : best_preset;
                    verifying <= 1'b0;
                    done      <= 1'b1;
                    state     <= S_IDLE;
                end

                default: ;
            endcase
        end
    end

    // STRAY FLAG
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stray <= 1'b0;
        else if (begin_run)
            stray <= 1'b0;
        else if (bc_req && bc_valid && !matched)
            stray <= 1'b1;
    end

endmodule
