// Behavioural far end of the back channel: answers each request with the count of its code set and echoes its tag.
// For benches only, never synthesised.
`timescale 1ps/1ps

// Level-style on the word clock. A rising request starts a count of the code set on the pins;
// latency word clocks later bc_valid rises with the count that the table gives that set and with
// the request's tag on bc_count_tag. bc_valid stays high until the request has been seen low for
// release_latency word clocks. Outside an answer bc_count holds 16'hdead and bc_count_tag is
// unknown, so a count or tag taken without bc_valid is wrong.
//
// A request dropped before its answer is forgotten, except request number late_request (counted
// from clear_records), which is answered late_latency word clocks after it rose whatever bc_req
// does, and is then held release_latency word clocks. A request that rises meanwhile is counted
// from its own rise and answered once bc_valid has been low for a word clock. Answer number
// other_tag_answer carries its tag XOR other_tag. With other_tag_retry set, that answer is released
// after release_latency word clocks whatever bc_req does, and the same request is answered again,
// with its own tag, latency word clocks after the first answer.
//
// A request whose tag has the verify bit (bit 4) set is answered with the verify count of its set.
module bc_far_end (
    input  logic        clk,            // word clock
    input  logic        bc_req,
    input  logic [4:0]  bc_tag,
    input  logic [20:0] taps,
    output logic        bc_valid,
    output logic [15:0] bc_count,
    output logic [4:0]  bc_count_tag
);

    localparam int ENTRIES = 16;        // both modes of a table
    localparam int QUEUE   = 4;
    localparam int SETTLE  = 64;

    logic [20:0] table_set [0:ENTRIES-1];
    integer      table_count [0:ENTRIES-1];
    integer      table_verify [0:ENTRIES-1];
    integer      entries = 0;

    // SETTINGS
    integer     latency = 300;
    integer     release_latency = 80;
    integer     answers_left = -1;      // negative: no limit, 0: silent
    integer     answer_count = -1;      // 0 or more: answer every request with this count
    integer     late_request = -1;
    integer     late_latency = 1200;
    integer     other_tag_answer = -1;
    logic [4:0] other_tag = 5'b01000;
    bit         other_tag_retry = 1'b0;

    // RECORDS
    integer     requests = 0;
    integer     answers = 0;
    integer     misses = 0;             // code set of a request not in the table
    integer     window_breaks = 0;      // pins changed between a request and its answer
    integer     settle_breaks = 0;      // pins held fewer than SETTLE word clocks before a request
    integer     handshake_breaks = 0;   // a request raised while bc_valid was still high
    integer     withdrawn = 0;          // a request dropped before its answer and forgotten
    integer     late_answers = 0;       // answers to a dropped request
    integer     crossed = 0;            // answers to a dropped request given while a newer one was raised
    integer     retried = 0;            // answers with another tag followed by a second answer
    integer     verifies = 0;           // answers to a request with the verify bit
    integer     asked [0:63];           // table index of each answer's code set, -1 for a miss
    logic [4:0] asked_tag [0:63];       // tag of each answered request, a retried answer left out
    integer     asked_n = 0;
    integer     fewest_settle = 1 << 30;

    // REQUESTS IN COUNT, OLDEST FIRST
    logic [20:0] queue_set [0:QUEUE-1];
    logic [4:0]  queue_tag [0:QUEUE-1];
    integer      queue_rise [0:QUEUE-1];
    integer      queue_latency [0:QUEUE-1];
    integer      queue_number [0:QUEUE-1];
    bit          queue_dropped [0:QUEUE-1];
    integer      queued = 0;
    bit          live = 1'b0;           // the newest request is on bc_req and unanswered

    // ANSWER ON THE WIRES
    bit          held_dropped = 1'b0;   // it answers a dropped request
    bit          releasing = 1'b0;
    bit          retrying = 1'b0;       // it is a retried answer, released with bc_req high
    integer      released = 0;

    integer      clocks = 0;
    integer      last_change = 0;
    logic [20:0] last_taps = '0;
    logic        last_req = 1'b0;

    initial begin
        bc_valid     = 1'b0;
        bc_count     = 16'hdead;
        bc_count_tag = 5'bxxxxx;
    end

    task clear_table;
        entries = 0;
    endtask

    task add_entry(input logic [20:0] set, input integer count, input integer verify_count);
        if (entries < ENTRIES) begin
            table_set[entries]    = set;
            table_count[entries]  = count;
            table_verify[entries] = verify_count;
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
        late_answers = 0;
        crossed = 0;
        retried = 0;
        verifies = 0;
        asked_n = 0;
        fewest_settle = 1 << 30;
    endtask

    task pop_oldest;
        for (int k = 0; k + 1 < QUEUE; k++) begin
            queue_set[k]     = queue_set[k + 1];
            queue_tag[k]     = queue_tag[k + 1];
            queue_rise[k]    = queue_rise[k + 1];
            queue_latency[k] = queue_latency[k + 1];
            queue_number[k]  = queue_number[k + 1];
            queue_dropped[k] = queue_dropped[k + 1];
        end
        queued = queued - 1;
    endtask

    task answer;
        integer index;
        bit     retry;
        index = -1;
        retry = answers == other_tag_answer && other_tag_retry;
        for (int k = 0; k < entries; k++)
            if (index < 0 && table_set[k] === queue_set[0]) index = k;
        if (answer_count >= 0) begin
            bc_count = 16'(answer_count);
        end else if (index < 0) begin
            misses = misses + 1;
            bc_count = 16'hffff;
        end else if (queue_tag[0][4]) begin
            bc_count = 16'(table_verify[index]);
        end else begin
            bc_count = 16'(table_count[index]);
        end
        bc_count_tag = (answers == other_tag_answer) ? queue_tag[0] ^ other_tag : queue_tag[0];
        if (queue_dropped[0] && bc_req === 1'b1) crossed = crossed + 1;
        if (retry) begin
            retried = retried + 1;
        end else begin
            if (asked_n < 64) begin
                asked[asked_n]     = index;
                asked_tag[asked_n] = queue_tag[0];
            end
            asked_n = asked_n + 1;
            if (queue_tag[0][4]) verifies = verifies + 1;
        end
        answers      = answers + 1;
        held_dropped = queue_dropped[0];
        if (queue_dropped[0]) late_answers = late_answers + 1;
        releasing = 1'b0;
        retrying  = retry;
        bc_valid  = 1'b1;
        if (retry) begin
            queue_rise[0] = clocks;
        end else begin
            if (live && queued == 1) live = 1'b0;
            pop_oldest();
        end
        if (answers_left > 0) answers_left = answers_left - 1;
    endtask

    // Sampled half a word clock after the edges that change the logic's outputs
    always @(negedge clk) begin
        clocks = clocks + 1;
        if (taps !== last_taps) begin
            last_change = clocks;
            last_taps   = taps;
        end

        // REQUEST EDGES
        if (bc_req === 1'b1 && last_req !== 1'b1) begin
            if (bc_valid === 1'b1) handshake_breaks = handshake_breaks + 1;
            if (clocks - last_change < fewest_settle) fewest_settle = clocks - last_change;
            if (clocks - last_change < SETTLE) settle_breaks = settle_breaks + 1;
            if (queued < QUEUE) begin
                queue_set[queued]     = taps;
                queue_tag[queued]     = bc_tag;
                queue_rise[queued]    = clocks;
                queue_latency[queued] = (requests == late_request) ? late_latency : latency;
                queue_number[queued]  = requests;
                queue_dropped[queued] = 1'b0;
                queued = queued + 1;
                live   = 1'b1;
            end
            requests = requests + 1;
        end else if (bc_req !== 1'b1 && last_req === 1'b1 && live) begin
            live = 1'b0;
            if (queue_number[queued - 1] == late_request) begin
                queue_dropped[queued - 1] = 1'b1;
            end else begin
                queued    = queued - 1;
                withdrawn = withdrawn + 1;
            end
        end
        last_req = bc_req;
        if (live && taps !== queue_set[queued - 1]) window_breaks = window_breaks + 1;

        // ANSWER
        // An answer to a raised request waits for it to drop; one to a dropped request starts its
        // release at once.
        if (bc_valid === 1'b1) begin
            if (releasing)
                released = released + 1;
            else if (bc_req !== 1'b1 || held_dropped || retrying) begin
                releasing = 1'b1;
                released  = 0;
            end
            if (releasing && released >= release_latency) begin
                bc_valid     = 1'b0;
                bc_count     = 16'hdead;
                bc_count_tag = 5'bxxxxx;
                releasing    = 1'b0;
                retrying     = 1'b0;
            end
        end else if (queued > 0 && answers_left != 0 && clocks - queue_rise[0] + 1 >= queue_latency[0]) begin
            answer();
        end
    end

endmodule
