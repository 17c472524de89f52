// Behavioural far end of the back channel: answers each request with the count of the code set on the pins.
// For benches only, never synthesised.
`timescale 1ps/1ps

// Level-style on the word clock. A request seen high starts the count; latency word clocks later
// bc_valid rises with the count that the table gives the code set on the pins, and it stays high
// until the request has been seen low for release_latency word clocks. Outside an answer bc_count
// holds 16'hdead, so a count taken without bc_valid is wrong. The bench loads the table with
// clear_table and add_entry, sets latency, release_latency and answers_left (negative: no limit,
// 0: silent), and reads the records below.
module bc_far_end (
    input  logic        clk,            // word clock
    input  logic        bc_req,
    input  logic [20:0] taps,
    output logic        bc_valid,
    output logic [15:0] bc_count
);

    localparam int ENTRIES = 8;
    localparam int SETTLE  = 64;

    logic [20:0] table_set [0:ENTRIES-1];
    integer      table_count [0:ENTRIES-1];
    integer      entries = 0;

    integer latency = 300;
    integer release_latency = 80;
    integer answers_left = -1;
    integer answer_count = -1;          // 0 or more: answer every request with this count

    // RECORDS
    integer requests = 0;
    integer answers = 0;
    integer misses = 0;                 // code set on the pins not in the table
    integer window_breaks = 0;          // pins changed between a request and its answer
    integer settle_breaks = 0;          // pins held fewer than SETTLE word clocks before a request
    integer handshake_breaks = 0;       // a request raised while bc_valid was still high
    integer withdrawn = 0;              // a request dropped before its answer
    integer asked [0:63];               // table index of each request, -1 for a miss
    integer asked_n = 0;
    integer fewest_settle = 1 << 30;

    typedef enum {IDLE, COUNTING, ANSWERED, RELEASING} phase_t;
    phase_t      phase = IDLE;
    integer      clocks = 0;
    integer      last_change = 0;
    integer      waited = 0;
    logic [20:0] last_taps = '0;
    logic [20:0] asked_set;
    logic        last_req = 1'b0;

    initial begin
        bc_valid = 1'b0;
        bc_count = 16'hdead;
    end

    task clear_table;
        entries = 0;
    endtask

    task add_entry(input logic [20:0] set, input integer count);
        if (entries < ENTRIES) begin
            table_set[entries]   = set;
            table_count[entries] = count;
            entries = entries + 1;
        end
    endtask

    task clear_records;
        requests = 0;
        answers = 0;
        misses = 0;
        window_breaks = 0;
        settle_breaks = 0;
        handshake_breaks = 0;
        withdrawn = 0;
        asked_n = 0;
        fewest_settle = 1 << 30;
    endtask

    task answer;
        integer index;
        index = -1;
        for (int k = 0; k < entries; k++)
            if (index < 0 && table_set[k] === asked_set) index = k;
        if (answer_count >= 0) begin
            bc_count = 16'(answer_count);
        end else if (index < 0) begin
            misses = misses + 1;
            bc_count = 16'hffff;
        end else begin
            bc_count = 16'(table_count[index]);
        end
        if (asked_n < 64) asked[asked_n] = index;
        asked_n  = asked_n + 1;
        answers  = answers + 1;
        bc_valid = 1'b1;
        if (answers_left > 0) answers_left = answers_left - 1;
    endtask

    // Sampled half a word clock after the edges that change the logic's outputs
    always @(negedge clk) begin
        clocks = clocks + 1;
        if (taps !== last_taps) begin
            last_change = clocks;
            last_taps   = taps;
        end
        if (bc_req === 1'b1 && last_req !== 1'b1 && bc_valid === 1'b1)
            handshake_breaks = handshake_breaks + 1;
        last_req = bc_req;

        case (phase)
            IDLE: begin
                if (bc_req === 1'b1) begin
                    requests = requests + 1;
                    if (clocks - last_change < fewest_settle) fewest_settle = clocks - last_change;
                    if (clocks - last_change < SETTLE) settle_breaks = settle_breaks + 1;
                    asked_set = taps;
                    waited    = 1;
                    phase     = COUNTING;
                end
            end

            COUNTING: begin
                if (taps !== asked_set) window_breaks = window_breaks + 1;
                if (bc_req !== 1'b1) begin
                    withdrawn = withdrawn + 1;
                    phase = IDLE;
                end else begin
                    waited = waited + 1;
                end
            end

            ANSWERED: begin
                if (bc_req !== 1'b1) begin
                    waited = 0;
                    phase  = RELEASING;
                end
            end

            RELEASING: begin
                waited = waited + 1;
            end
        endcase

        if (phase == COUNTING && waited >= latency && answers_left != 0) begin
            answer();
            phase = ANSWERED;
        end
        if (phase == RELEASING && waited >= release_latency) begin
            bc_valid = 1'b0;
            bc_count = 16'hdead;
            phase    = IDLE;
            // A request already waiting is seen on the next word clock
        end
    end

endmodule
