// Register block: mode, the active tap code sets, preset tables, trim override, PRBS, training and status.
`timescale 1ps/1ps

// A tap code set is 21 bits, packed as on tx_slice's code pins:
// {post2_s, post2_m[4:0], post1_s, post1_m[3:0], pre1_s, pre1_m[3:0], pre2_s, pre2_m[3:0]}.
module tx_regs (
    input  logic        clk,            // word clock
    input  logic        rst_n,
    // REGISTER PORT
    // Writes take effect on the word clock; read data is registered (one word clock after addr).
    input  logic [4:0]  addr,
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
    // TRAINING
    output logic        mode_next,      // the mode after this word clock
    output logic        train_start,    // one word clock after a write of 1 to TRAIN[0]
    output logic [3:0]  presets_long,
    output logic [3:0]  presets_short,
    output logic [15:0] reference_long,
    output logic [15:0] reference_short,
    input  logic        load_long,      // preset load_preset of the table into the active set
    input  logic        load_short,
    input  logic        load_first,     // preset 0, in place of load_preset
    input  logic [2:0]  load_preset,
    input  logic        count_clear,
    input  logic        count_we,
    input  logic [2:0]  count_index,
    input  logic [15:0] count_value,
    input  logic        train_busy,
    input  logic        train_done,
    input  logic        train_timeout,
    input  logic        train_fail,
    input  logic        train_stray,
    input  logic        train_verifying,
    input  logic [2:0]  train_preset,
    input  logic [15:0] verify_kept,
    input  logic [15:0] verify_first,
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
`include "tx_presets.svh"

    // REGISTER ADDRESSES
    localparam logic [4:0] A_CTRL         = 5'h00;
    localparam logic [4:0] A_LONG_PRE2    = 5'h01;
    localparam logic [4:0] A_LONG_PRE1    = 5'h02;
    localparam logic [4:0] A_LONG_POST1   = 5'h03;
    localparam logic [4:0] A_LONG_POST2   = 5'h04;
    localparam logic [4:0] A_SHORT_PRE2   = 5'h05;
    localparam logic [4:0] A_SHORT_PRE1   = 5'h06;
    localparam logic [4:0] A_SHORT_POST1  = 5'h07;
    localparam logic [4:0] A_SHORT_POST2  = 5'h08;
    localparam logic [4:0] A_TRIM         = 5'h09;
    localparam logic [4:0] A_STATUS       = 5'h0A;
    localparam logic [4:0] A_ERRORS       = 5'h0B;
    localparam logic [4:0] A_ZCAL         = 5'h0C;
    localparam logic [4:0] A_TRAIN        = 5'h0D;
    localparam logic [4:0] A_TRAIN_STATUS = 5'h0E;
    localparam logic [4:0] A_PRESETS      = 5'h0F;
    localparam logic [4:0] A_LONG_REF     = 5'h10;
    localparam logic [4:0] A_SHORT_REF    = 5'h11;
    localparam logic [4:0] A_TABLE_INDEX  = 5'h12;
    localparam logic [4:0] A_TABLE_DATA   = 5'h13;
    localparam logic [4:0] A_VERIFY_KEPT  = 5'h14;
    localparam logic [4:0] A_VERIFY_FIRST = 5'h15;

    // TABLE FIELDS
    localparam logic [2:0] F_PRE2  = 3'd0;
    localparam logic [2:0] F_PRE1  = 3'd1;
    localparam logic [2:0] F_POST1 = 3'd2;
    localparam logic [2:0] F_POST2 = 3'd3;
    localparam logic [2:0] F_COUNT = 3'd4;

    // STORED FIELDS
    // Each tap register holds its magnitude in the low bits and its sign in bit 7.
    logic [4:0]   ctrl;
    logic [4:0]   long_pre2, long_pre1, long_post1, short_pre2, short_pre1, short_post1;
    logic [5:0]   long_post2, short_post2;
    logic [5:0]   zpu_reg, zpd_reg;
    logic [167:0] long_table, short_table;      // preset k in bits [21 k +: 21]
    logic [127:0] counts;                       // count of preset k in bits [16 k +: 16]
    logic [3:0]   long_presets, short_presets;
    logic [15:0]  long_reference, short_reference;
    logic [6:0]   table_index;                  // {mode, preset[2:0], field[2:0]}
    logic         start_pending;

    logic       index_mode;
    logic [2:0] index_preset, index_field;
    assign {index_mode, index_preset, index_field} = table_index;

    // A written preset count is held to 1 to 8
    function automatic logic [3:0] clamp_presets(input logic [3:0] value);
        clamp_presets = (value == 4'd0) ? 4'd1 : (value > 4'd8) ? 4'd8 : value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl          <= '0;
            long_pre2     <= {LONG_PRE2_S, LONG_PRE2_M};
            long_pre1     <= {LONG_PRE1_S, LONG_PRE1_M};
            long_post1    <= {LONG_POST1_S, LONG_POST1_M};
            long_post2    <= {LONG_POST2_S, LONG_POST2_M};
            short_pre2    <= {SHORT_PRE2_S, SHORT_PRE2_M};
            short_pre1    <= {SHORT_PRE1_S, SHORT_PRE1_M};
            short_post1   <= {SHORT_POST1_S, SHORT_POST1_M};
            short_post2   <= {SHORT_POST2_S, SHORT_POST2_M};
            zpu_reg       <= 6'd32;
            zpd_reg       <= 6'd32;
            long_table    <= LONG_PRESET_TABLE;
            short_table   <= SHORT_PRESET_TABLE;
            long_presets  <= LONG_PRESETS;
            short_presets <= SHORT_PRESETS;
            long_reference  <= LONG_VERIFY_REFERENCE;
            short_reference <= SHORT_VERIFY_REFERENCE;
            table_index   <= '0;
            start_pending <= 1'b0;
        end else begin
            start_pending <= we && addr == A_TRAIN && wdata[0];
            if (we) begin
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
                    A_PRESETS: begin
                        long_presets  <= clamp_presets(wdata[3:0]);
                        short_presets <= clamp_presets(wdata[11:8]);
                    end
                    A_LONG_REF:    long_reference  <= wdata;
                    A_SHORT_REF:   short_reference <= wdata;
                    A_TABLE_INDEX: table_index <= {wdata[8], wdata[6:4], wdata[2:0]};
                    A_TABLE_DATA: begin
                        for (int k = 0; k < 8; k++) begin
                            if (index_preset == 3'(k)) begin
                                case (index_field)
                                    F_PRE2:  if (index_mode) short_table[21 * k +: 5] <= {wdata[7], wdata[3:0]};
                                             else            long_table[21 * k +: 5]  <= {wdata[7], wdata[3:0]};
                                    F_PRE1:  if (index_mode) short_table[21 * k + 5 +: 5] <= {wdata[7], wdata[3:0]};
                                             else            long_table[21 * k + 5 +: 5]  <= {wdata[7], wdata[3:0]};
                                    F_POST1: if (index_mode) short_table[21 * k + 10 +: 5] <= {wdata[7], wdata[3:0]};
                                             else            long_table[21 * k + 10 +: 5]  <= {wdata[7], wdata[3:0]};
                                    F_POST2: if (index_mode) short_table[21 * k + 15 +: 6] <= {wdata[7], wdata[4:0]};
                                             else            long_table[21 * k + 15 +: 6]  <= {wdata[7], wdata[4:0]};
                                    default: ;              // counts are read only
                                endcase
                            end
                        end
                    end
                    default: ;                      // status registers are read only
                endcase
            end

            // TRAINING LOADS
            // They come after the register write, so they win over a write in the same word clock.
            if (load_long)
                {long_post2, long_post1, long_pre1, long_pre2} <= load_first ? long_table[20:0]
                                                                             : long_set_of(load_preset);
            if (load_short)
                {short_post2, short_post1, short_pre1, short_pre2} <= load_first ? short_table[20:0]
                                                                               : short_set_of(load_preset);
        end
    end

    function automatic logic [20:0] long_set_of(input logic [2:0] index);
        long_set_of = long_table[21 * index +: 21];
    endfunction

    function automatic logic [20:0] short_set_of(input logic [2:0] index);
        short_set_of = short_table[21 * index +: 21];
    endfunction

    // COUNTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counts <= '0;
        end else if (count_clear) begin
            counts <= '0;
        end else if (count_we) begin
            for (int k = 0; k < 8; k++)
                if (count_index == 3'(k)) counts[16 * k +: 16] <= count_value;
        end
    end

    assign mode             = ctrl[0];
    assign trim_override    = ctrl[1];
    assign prbs_enable      = ctrl[2];
    assign prbs_pattern     = ctrl[3];
    assign check_clear      = ctrl[4];
    assign trim_zpu         = zpu_reg;
    assign trim_zpd         = zpd_reg;
    assign long_set         = {long_post2, long_post1, long_pre1, long_pre2};
    assign short_set        = {short_post2, short_post1, short_pre1, short_pre2};
    assign mode_next        = (we && addr == A_CTRL) ? wdata[0] : ctrl[0];
    assign train_start      = start_pending;
    assign presets_long     = long_presets;
    assign presets_short    = short_presets;
    assign reference_long   = long_reference;
    assign reference_short  = short_reference;

    // READ PORT
    // Tap registers and table fields read back as written: magnitude in the low bits, sign in bit 7.
    logic [15:0] read_value;
    logic [15:0] r_long_pre2, r_long_pre1, r_long_post1, r_long_post2;
    logic [15:0] r_short_pre2, r_short_pre1, r_short_post1, r_short_post2;
    logic [15:0] r_ctrl, r_trim, r_status, r_zcal, r_train_status, r_presets, r_index, r_data;
    logic [20:0] indexed_set;
    logic [15:0] indexed_count;
    logic [15:0] r_set_pre2, r_set_pre1, r_set_post1, r_set_post2;

    assign r_ctrl         = {11'd0, ctrl};
    assign r_long_pre2    = {8'd0, long_pre2[4], 3'd0, long_pre2[3:0]};
    assign r_long_pre1    = {8'd0, long_pre1[4], 3'd0, long_pre1[3:0]};
    assign r_long_post1   = {8'd0, long_post1[4], 3'd0, long_post1[3:0]};
    assign r_long_post2   = {8'd0, long_post2[5], 2'd0, long_post2[4:0]};
    assign r_short_pre2   = {8'd0, short_pre2[4], 3'd0, short_pre2[3:0]};
    assign r_short_pre1   = {8'd0, short_pre1[4], 3'd0, short_pre1[3:0]};
    assign r_short_post1  = {8'd0, short_post1[4], 3'd0, short_post1[3:0]};
    assign r_short_post2  = {8'd0, short_post2[5], 2'd0, short_post2[4:0]};
    assign r_trim         = {2'd0, zpd_reg, 2'd0, zpu_reg};
    assign r_status       = {11'd0, step_timeout, check_lock, cal_timeout, cal_fail, ready};
    assign r_zcal         = {2'd0, zpd_found, 2'd0, zpu_found};
    assign r_train_status = {7'd0, train_verifying, train_stray, train_preset, train_fail, train_timeout, train_done,
                             train_busy};
    assign r_presets      = {4'd0, short_presets, 4'd0, long_presets};
    assign r_index        = {7'd0, index_mode, 1'b0, index_preset, 1'b0, index_field};

    assign indexed_set   = index_mode ? short_set_of(index_preset) : long_set_of(index_preset);
    assign indexed_count = counts[16 * index_preset +: 16];
    assign r_set_pre2    = {8'd0, indexed_set[4], 3'd0, indexed_set[3:0]};
    assign r_set_pre1    = {8'd0, indexed_set[9], 3'd0, indexed_set[8:5]};
    assign r_set_post1   = {8'd0, indexed_set[14], 3'd0, indexed_set[13:10]};
    assign r_set_post2   = {8'd0, indexed_set[20], 2'd0, indexed_set[19:15]};

    always_comb begin
        case (index_field)
            F_PRE2:  r_data = r_set_pre2;
            F_PRE1:  r_data = r_set_pre1;
            F_POST1: r_data = r_set_post1;
            F_POST2: r_data = r_set_post2;
            F_COUNT: r_data = indexed_count;
            default: r_data = 16'd0;
        endcase
    end

    always_comb begin
        case (addr)
            A_CTRL:         read_value = r_ctrl;
            A_LONG_PRE2:    read_value = r_long_pre2;
            A_LONG_PRE1:    read_value = r_long_pre1;
            A_LONG_POST1:   read_value = r_long_post1;
            A_LONG_POST2:   read_value = r_long_post2;
            A_SHORT_PRE2:   read_value = r_short_pre2;
            A_SHORT_PRE1:   read_value = r_short_pre1;
            A_SHORT_POST1:  read_value = r_short_post1;
            A_SHORT_POST2:  read_value = r_short_post2;
            A_TRIM:         read_value = r_trim;
            A_STATUS:       read_value = r_status;
            A_ERRORS:       read_value = error_count;
            A_ZCAL:         read_value = r_zcal;
            A_TRAIN_STATUS: read_value = r_train_status;
            A_PRESETS:      read_value = r_presets;
            A_LONG_REF:     read_value = long_reference;
            A_SHORT_REF:    read_value = short_reference;
            A_TABLE_INDEX:  read_value = r_index;
            A_TABLE_DATA:   read_value = r_data;
            A_VERIFY_KEPT:  read_value = verify_kept;
            A_VERIFY_FIRST: read_value = verify_first;
            default:        read_value = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;
    end

endmodule
