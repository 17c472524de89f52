// Behavioural model of the calibration loop: replicas, reference, selector and comparator.
// For benches only, never synthesised.
`timescale 1ps/1ps

// The figures are those of benches.zq_sweep.measure, read from a plain text file of
// reals, one a line, in this order (benches/logic_run.py writes it):
//   64 (the number of codes), vdd, r_ext_ohm, vref_lo, vref_hi, offset_lo_v, offset_hi_v,
//   decision_ns, pd_ohm[0..63], pu_ohm[0..63]
// The board resistors are parameters, and variables a bench may change between runs:
//   zqd = vdd R_pd(zpd) / (R_pd(zpd) + r_ext_pd)      (600 Ohm to vdd against the pull-down replica)
//   zqu = vdd r_ext_pu / (r_ext_pu + R_pu(zpu))       (600 Ohm to vss against the pull-up replica)
// On each rise of cal_ck with cal_en high, decision_ns later, cal_out = (v(inp) - v(inn) > offset)
// and cal_valid rises; cal_valid falls with cal_ck and cal_out holds. cal_pu low selects zqd against
// vref_lo, high selects zqu against vref_hi. With valid_on low cal_valid never rises. An unknown code
// or selector gives an unknown cal_out.
module zq_loop_model #(
    parameter real R_EXT_PD_OHM = 600.0,
    parameter real R_EXT_PU_OHM = 600.0,
    parameter bit  VALID_ON     = 1'b1
) (
    input  logic [5:0] zpu,
    input  logic [5:0] zpd,
    input  logic       cal_en,
    input  logic       cal_pu,
    input  logic       cal_ck,
    output logic       cal_out,
    output logic       cal_valid
);

    real    vdd, r_ext_file, vref_lo, vref_hi, offset_lo, offset_hi, decision_ns;
    real    pd_ohm [0:63];
    real    pu_ohm [0:63];
    real    r_ext_pd = R_EXT_PD_OHM;
    real    r_ext_pu = R_EXT_PU_OHM;
    bit     valid_on = VALID_ON;
    bit     loaded = 1'b0;
    integer decisions = 0;              // comparator decisions made
    integer ticket = 0;

    initial begin
        cal_out   = 1'b0;
        cal_valid = 1'b0;
    end

    // READ FIGURES
    // Returns 1 when the file holds exactly the figures in the stated order, else 0 (and says why).
    // A number more from the file; read_ok falls on a missing or unreadable one.
    // (Static tasks and a module-level flag: vvp 13 crashed on an inout of an automatic task.)
    bit     read_ok;
    integer read_fd;

    task read_number(output real value);
        integer got;
        value = 0.0;
        if (read_ok) begin
            got     = $fscanf(read_fd, " %f", value);
            read_ok = (got == 1);
        end
    endtask

    task load(input string path, output bit ok);
        integer got;
        real    value;
        real    extra;
        read_ok = 1'b0;
        read_fd = $fopen(path, "r");
        if (read_fd == 0) begin
            $display("ERROR zq_loop_model: cannot open %s", path);
        end else begin
            read_ok = 1'b1;
            read_number(value);
            if (value != 64.0) read_ok = 1'b0;
            read_number(vdd);
            read_number(r_ext_file);
            read_number(vref_lo);
            read_number(vref_hi);
            read_number(offset_lo);
            read_number(offset_hi);
            read_number(decision_ns);
            for (int k = 0; k < 64; k++) read_number(pd_ohm[k]);
            for (int k = 0; k < 64; k++) read_number(pu_ohm[k]);
            // Nothing may follow
            if (read_ok) begin
                got = $fscanf(read_fd, " %f", extra);
                if (got == 1) read_ok = 1'b0;
            end
            for (int k = 0; k < 64; k++)
                if (!(pd_ohm[k] > 0.0) || !(pu_ohm[k] > 0.0)) read_ok = 1'b0;
            if (!(vdd > 0.0) || !(decision_ns > 0.0) || !(r_ext_file > 0.0)) read_ok = 1'b0;
            if (!(vref_lo > 0.0) || !(vref_hi > vref_lo) || !(vdd > vref_hi)) read_ok = 1'b0;
            $fclose(read_fd);
            if (!read_ok) $display("ERROR zq_loop_model: %s does not hold the figures in order", path);
        end
        ok     = read_ok;
        loaded = read_ok;
    endtask

    // NODES
    function automatic real v_zqd(input int code);
        v_zqd = vdd * pd_ohm[code] / (pd_ohm[code] + r_ext_pd);
    endfunction

    function automatic real v_zqu(input int code);
        v_zqu = vdd * r_ext_pu / (r_ext_pu + pu_ohm[code]);
    endfunction

    // Decision the comparator gives at a code of the selected search
    function automatic logic compare(input logic pull_up, input logic [5:0] code);
        if (pull_up)
            compare = (v_zqu(code) - vref_hi > offset_hi);
        else
            compare = (v_zqd(code) - vref_lo > offset_lo);
    endfunction

    // COMPARATOR
    always @(posedge cal_ck) begin : decide
        integer mine;
        logic   result;
        ticket = ticket + 1;
        mine   = ticket;
        if (!loaded || (^{cal_pu, cal_en}) === 1'bx || (cal_pu ? ((^zpu) === 1'bx) : ((^zpd) === 1'bx)))
            result = 1'bx;
        else
            result = compare(cal_pu, cal_pu ? zpu : zpd);
        if (cal_en !== 1'b1)
            result = 1'bx;              // replicas and reference are off
        fork
            begin
                #(decision_ns * 1000.0);
                if (ticket == mine && cal_ck === 1'b1) begin
                    decisions = decisions + 1;
                    cal_out   = result;
                    if (valid_on) cal_valid = 1'b1;
                end
            end
        join_none
    end

    always @(negedge cal_ck) cal_valid = 1'b0;

endmodule
