// Bring-up sequencer: reset, calibrate, load the tap codes of the mode, enable the output, ready.
`timescale 1ps/1ps

// Steps and their ends:
//   RESET      everything off for RESET_CLOCKS word clocks
//   CALIBRATE  cal_en high, tx_zcal started; ends on its done (tx_zcal times out each of its waits
//              for cal_valid, so this step is bounded by the calibration's own time-outs)
//   LOAD       taps take the set of the selected mode
//   ENABLE     oe high for ENABLE_CLOCKS word clocks before ready
//   READY      taps follow the selected mode's set, one word clock after a change of mode or set
// Every step but READY and CALIBRATE is timed out at TIMEOUT_CLOCKS word clocks: step_timeout is
// set and the sequence goes on. cal_fail and cal_timeout do not stop it: the output is enabled.
module tx_seq #(
    parameter int RESET_CLOCKS   = 8,
    parameter int ENABLE_CLOCKS  = 8,
    parameter int TIMEOUT_CLOCKS = 1024
) (
    input  logic        clk,            // word clock
    input  logic        rst_n,
    input  logic        mode,           // 0 long, 1 short
    input  logic [20:0] long_set,
    input  logic [20:0] short_set,
    input  logic        zcal_done,
    output logic        zcal_start,
    output logic        cal_en,
    output logic        cal_en_next,    // cal_en after the next word clock, for tx_calck
    output logic [20:0] taps,
    output logic        oe,
    output logic        ready,
    output logic        step_timeout,
    output logic [2:0]  step
);

    localparam logic [2:0] S_RESET     = 3'd0;
    localparam logic [2:0] S_CALIBRATE = 3'd1;
    localparam logic [2:0] S_LOAD      = 3'd2;
    localparam logic [2:0] S_ENABLE    = 3'd3;
    localparam logic [2:0] S_READY     = 3'd4;

    logic [10:0] count;
    logic [20:0] selected;
    logic        timed_out;

    assign selected  = mode ? short_set : long_set;
    assign timed_out = count == 11'(TIMEOUT_CLOCKS - 1);

    // CAL_EN
    always_comb begin
        cal_en_next = cal_en;
        case (step)
            S_RESET:     if (count == 11'(RESET_CLOCKS - 1) || timed_out) cal_en_next = 1'b1;
            S_CALIBRATE: if (zcal_done) cal_en_next = 1'b0;
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= S_RESET;
            count        <= '0;
            zcal_start   <= 1'b0;
            cal_en       <= 1'b0;
            taps         <= '0;
            oe           <= 1'b0;
            ready        <= 1'b0;
            step_timeout <= 1'b0;
        end else begin
            zcal_start <= 1'b0;
            count      <= count + 11'd1;
            cal_en     <= cal_en_next;
            case (step)
                S_RESET: begin
                    if (count == 11'(RESET_CLOCKS - 1) || timed_out) begin
                        step_timeout <= step_timeout | timed_out;
                        step         <= S_CALIBRATE;
                        count        <= '0;
                        zcal_start   <= 1'b1;
                    end
                end

                S_CALIBRATE: begin
                    count <= '0;
                    if (zcal_done)
                        step <= S_LOAD;
                end

                S_LOAD: begin
                    taps <= selected;
                    if (taps == selected || timed_out) begin
                        step_timeout <= step_timeout | (timed_out && taps != selected);
                        step         <= S_ENABLE;
                        count        <= '0;
                        oe           <= 1'b1;
                    end
                end

                S_ENABLE: begin
                    taps <= selected;
                    if (count == 11'(ENABLE_CLOCKS - 1) || timed_out) begin
                        step_timeout <= step_timeout | timed_out;
                        step         <= S_READY;
                        count        <= '0;
                        ready        <= 1'b1;
                    end
                end

                S_READY: begin
                    count <= '0;
                    taps  <= selected;
                end

                default: begin
                    step  <= S_RESET;
                    count <= '0;
                end
            endcase
        end
    end

endmodule
