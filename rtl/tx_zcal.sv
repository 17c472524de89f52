// Impedance calibration: successive approximation of zpd, then zpu, against cal_out.
`timescale 1ps/1ps

// cal_out is high when the selected replica node is above its reference, in both searches.
// Pull-down search (cal_pu low): a high cal_out keeps the trial bit of zpd (adds fingers).
// Pull-up search (cal_pu high): a high cal_out clears the trial bit of zpu (removes fingers).
// cal_out and cal_valid are registered on the word clock before any decision, so the comparator's
// 2 ns after the cal_ck rise reach a register alone. Each trial code is applied, SETTLE_CLOCKS word
// clocks pass, and the decision is taken one word clock after the first word clock after that on
// which cal_valid is high, from the registered pair. A search that ends at code 0 or 63 makes
// one more compare at that code; if it still shows the reference beyond the end, cal_fail is set and
// the code stays at the end. A wait of TIMEOUT_CLOCKS word clocks for cal_valid ends the
// calibration with cal_timeout set and the codes as they are.
module tx_zcal #(
    parameter int SETTLE_CLOCKS  = 8,
    parameter int TIMEOUT_CLOCKS = 1024
) (
    input  logic       clk,             // word clock
    input  logic       rst_n,
    input  logic       start,           // begins a calibration (zpd, then zpu)
    input  logic       cal_out,
    input  logic       cal_valid,
    output logic [5:0] zpu,
    output logic [5:0] zpd,
    output logic       cal_pu,          // 0 pull-down search, 1 pull-up search
    output logic       busy,
    output logic       done,            // one word clock at the end of a calibration
    output logic       cal_fail,
    output logic       cal_timeout
);

    localparam logic [1:0] S_IDLE   = 2'd0;
    localparam logic [1:0] S_SETTLE = 2'd1;
    localparam logic [1:0] S_WAIT   = 2'd2;

    logic [1:0]  state;
    logic [2:0]  trial_bit;             // bit under trial, 5 down to 0
    logic        end_compare;           // the extra compare at an end code
    logic [10:0] count;

    // COMPARATOR REGISTERS
    logic        sampled_out;
    logic        sampled_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled_out   <= 1'b0;
            sampled_valid <= 1'b0;
        end else begin
            sampled_out   <= cal_out;
            sampled_valid <= cal_valid;
        end
    end

    // DECISION
    // add: the selected replica wants more fingers on its side.
    logic       add;
    logic [5:0] code;
    logic [5:0] mask;
    logic [5:0] resolved;               // code with the trial bit decided
    logic [5:0] next_trial;
    logic       end_code;
    logic       beyond;
    logic [5:0] kept;                   // code with the trial bit cleared

    assign add        = cal_pu ? ~sampled_out : sampled_out;
    assign code       = cal_pu ? zpu : zpd;
    assign mask       = 6'd1 << trial_bit;
    assign kept       = code & ~mask;
    assign resolved   = add ? code : kept;
    assign next_trial = add ? (code | (mask >> 1)) : (kept | (mask >> 1));
    assign end_code   = add ? ((code == 6'd0) || (code == 6'd63)) : ((kept == 6'd0) || (kept == 6'd63));
    assign beyond     = add ? (code == 6'd63) : (code != 6'd63);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_IDLE;
            trial_bit   <= 3'd5;
            end_compare <= 1'b0;
            count       <= '0;
            zpu         <= 6'd32;
            zpd         <= 6'd32;
            cal_pu      <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            cal_fail    <= 1'b0;
            cal_timeout <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                // The settle holds one clock more than SETTLE_CLOCKS, because the comparator's
                // decision on the settled code reaches tx_zcal through its register.
                S_SETTLE: begin
                    if (count == 11'(SETTLE_CLOCKS)) begin
                        state <= S_WAIT;
                        count <= '0;
                    end else begin
                        count <= count + 11'd1;
                    end
                end

                S_WAIT: begin
                    if (sampled_valid) begin
                        count <= '0;
                        state <= S_SETTLE;
                        if (!end_compare && trial_bit != 3'd0) begin
                            // Next trial bit
                            trial_bit <= trial_bit - 3'd1;
                            if (cal_pu) zpu <= next_trial; else zpd <= next_trial;
                        end else if (!end_compare && end_code) begin
                            // One more compare at the end code
                            end_compare <= 1'b1;
                            if (cal_pu) zpu <= resolved; else zpd <= resolved;
                        end else begin
                            // Search over: keep the code it ends on
                            if (!end_compare) begin
                                if (cal_pu) zpu <= resolved; else zpd <= resolved;
                            end else if (beyond) begin
                                cal_fail <= 1'b1;
                            end
                            end_compare <= 1'b0;
                            trial_bit   <= 3'd5;
                            if (!cal_pu) begin
                                cal_pu <= 1'b1;
                                zpu    <= 6'b100000;
                            end else begin
                                cal_pu <= 1'b0;
                                state  <= S_IDLE;
                                busy   <= 1'b0;
                                done   <= 1'b1;
                            end
                        end
                    end else if (count == 11'(TIMEOUT_CLOCKS - 1)) begin
                        // No decision: end with the codes as they are
                        cal_timeout <= 1'b1;
                        cal_pu      <= 1'b0;
                        end_compare <= 1'b0;
                        state       <= S_IDLE;
                        busy        <= 1'b0;
                        done        <= 1'b1;
                    end else begin
                        count <= count + 11'd1;
                    end
                end

                default: begin
                    if (start) begin
                        state       <= S_SETTLE;
                        count       <= '0;
                        trial_bit   <= 3'd5;
                        end_compare <= 1'b0;
                        zpd         <= 6'b100000;
                        cal_pu      <= 1'b0;
                        busy        <= 1'b1;
                        cal_fail    <= 1'b0;
                        cal_timeout <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
