// Register block: mode, the two tap code sets, trim override, PRBS control and status.
`timescale 1ps/1ps

// A tap code set is 21 bits, packed as on tx_slice's code pins:
// {post2_s, post2_m[4:0], post1_s, post1_m[3:0], pre1_s, pre1_m[3:0], pre2_s, pre2_m[3:0]}.
module tx_regs (
    input  logic        clk,            // word clock
    input  logic        rst_n,
    // REGISTER PORT
    // Writes take effect on the word clock; read data is registered (one word clock after addr).
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    // CONTROL
    output logic        mode,           // 0 long, 1 short
    output logic [20:0] long_set,
    output logic [20:0] short_set,
    output logic        trim_override,
    output logic [5:0]  trim_zpu,
    output logic [5:0]  trim_zpd,
    output logic        prbs_enable,
    output logic        prbs_pattern,   // 0 PRBS7, 1 PRBS15
    output logic        check_clear,
    // STATUS
    input  logic        ready,
    input  logic        cal_fail,
    input  logic        cal_timeout,
    input  logic        step_timeout,
    input  logic        check_lock,
    input  logic [15:0] error_count,
    input  logic [5:0]  zpu_found,
    input  logic [5:0]  zpd_found
);

`include "tx_codes.svh"

    // REGISTER ADDRESSES
    localparam logic [3:0] A_CTRL        = 4'h0;
    localparam logic [3:0] A_LONG_PRE2   = 4'h1;
    localparam logic [3:0] A_LONG_PRE1   = 4'h2;
    localparam logic [3:0] A_LONG_POST1  = 4'h3;
    localparam logic [3:0] A_LONG_POST2  = 4'h4;
    localparam logic [3:0] A_SHORT_PRE2  = 4'h5;
    localparam logic [3:0] A_SHORT_PRE1  = 4'h6;
    localparam logic [3:0] A_SHORT_POST1 = 4'h7;
    localparam logic [3:0] A_SHORT_POST2 = 4'h8;
    localparam logic [3:0] A_TRIM        = 4'h9;
    localparam logic [3:0] A_STATUS      = 4'hA;
    localparam logic [3:0] A_ERRORS      = 4'hB;
    localparam logic [3:0] A_ZCAL        = 4'hC;

    // STORED FIELDS
    // Each tap register holds its magnitude in the low bits and its sign in bit 7.
    logic [4:0] ctrl;
    logic [4:0] long_pre2, long_pre1, long_post1, short_pre2, short_pre1, short_post1;
    logic [5:0] long_post2, short_post2;
    logic [5:0] zpu_reg, zpd_reg;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl        <= '0;
            long_pre2   <= {LONG_PRE2_S, LONG_PRE2_M};
            long_pre1   <= {LONG_PRE1_S, LONG_PRE1_M};
            long_post1  <= {LONG_POST1_S, LONG_POST1_M};
            long_post2  <= {LONG_POST2_S, LONG_POST2_M};
            short_pre2  <= {SHORT_PRE2_S, SHORT_PRE2_M};
            short_pre1  <= {SHORT_PRE1_S, SHORT_PRE1_M};
            short_post1 <= {SHORT_POST1_S, SHORT_POST1_M};
            short_post2 <= {SHORT_POST2_S, SHORT_POST2_M};
            zpu_reg     <= 6'd32;
            zpd_reg     <= 6'd32;
        end else if (we) begin
            case (addr)
                A_CTRL:        ctrl        <= wdata[4:0];
                A_LONG_PRE2:   long_pre2   <= {wdata[7], wdata[3:0]};
                A_LONG_PRE1:   long_pre1   <= {wdata[7], wdata[3:0]};
                A_LONG_POST1:  long_post1  <= {wdata[7], wdata[3:0]};
                A_LONG_POST2:  long_post2  <= {wdata[7], wdata[4:0]};
                A_SHORT_PRE2:  short_pre2  <= {wdata[7], wdata[3:0]};
                A_SHORT_PRE1:  short_pre1  <= {wdata[7], wdata[3:0]};
                A_SHORT_POST1: short_post1 <= {wdata[7], wdata[3:0]};
                A_SHORT_POST2: short_post2 <= {wdata[7], wdata[4:0]};
                A_TRIM: begin
                    zpu_reg <= wdata[5:0];
                    zpd_reg <= wdata[13:8];
                end
                default: ;                      // status registers are read only
            endcase
        end
    end

    assign mode          = ctrl[0];
    assign trim_override = ctrl[1];
    assign prbs_enable   = ctrl[2];
    assign prbs_pattern  = ctrl[3];
    assign check_clear   = ctrl[4];
    assign trim_zpu      = zpu_reg;
    assign trim_zpd      = zpd_reg;
    assign long_set      = {long_post2, long_post1, long_pre1, long_pre2};
    assign short_set     = {short_post2, short_post1, short_pre1, short_pre2};

    // READ PORT
    // Tap registers read back as written: magnitude in the low bits, sign in bit 7.
    logic [15:0] read_value;
    logic [15:0] r_long_pre2, r_long_pre1, r_long_post1, r_long_post2;
    logic [15:0] r_short_pre2, r_short_pre1, r_short_post1, r_short_post2;
    logic [15:0] r_ctrl, r_trim, r_status, r_zcal;

    assign r_ctrl        = {11'd0, ctrl};
    assign r_long_pre2   = {8'd0, long_pre2[4], 3'd0, long_pre2[3:0]};
    assign r_long_pre1   = {8'd0, long_pre1[4], 3'd0, long_pre1[3:0]};
    assign r_long_post1  = {8'd0, long_post1[4], 3'd0, long_post1[3:0]};
    assign r_long_post2  = {8'd0, long_post2[5], 2'd0, long_post2[4:0]};
    assign r_short_pre2  = {8'd0, short_pre2[4], 3'd0, short_pre2[3:0]};
    assign r_short_pre1  = {8'd0, short_pre1[4], 3'd0, short_pre1[3:0]};
    assign r_short_post1 = {8'd0, short_post1[4], 3'd0, short_post1[3:0]};
    assign r_short_post2 = {8'd0, short_post2[5], 2'd0, short_post2[4:0]};
    assign r_trim        = {2'd0, zpd_reg, 2'd0, zpu_reg};
    assign r_status      = {11'd0, step_timeout, check_lock, cal_timeout, cal_fail, ready};
    assign r_zcal        = {2'd0, zpd_found, 2'd0, zpu_found};

    always_comb begin
        case (addr)
            A_CTRL:        read_value = r_ctrl;
            A_LONG_PRE2:   read_value = r_long_pre2;
            A_LONG_PRE1:   read_value = r_long_pre1;
            A_LONG_POST1:  read_value = r_long_post1;
            A_LONG_POST2:  read_value = r_long_post2;
            A_SHORT_PRE2:  read_value = r_short_pre2;
            A_SHORT_PRE1:  read_value = r_short_pre1;
            A_SHORT_POST1: read_value = r_short_post1;
            A_SHORT_POST2: read_value = r_short_post2;
            A_TRIM:        read_value = r_trim;
            A_STATUS:      read_value = r_status;
            A_ERRORS:      read_value = error_count;
            A_ZCAL:        read_value = r_zcal;
            default:       read_value = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;
    end

endmodule
