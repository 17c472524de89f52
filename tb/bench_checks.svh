// Check and case tasks of the self-checking testbenches, included inside a module.
    integer failures = 0;
    integer checks = 0;
    string  case_name = "";

    task check(input string name, input bit ok, input string why);
        checks = checks + 1;
        if (ok) begin
            $display("check %s.%s pass", case_name, name);
        end else begin
            failures = failures + 1;
            $display("check %s.%s FAIL: %s", case_name, name, why);
        end
    endtask

    task case_begin(input string name);
        case_name = name;
        $display("case %s begin", name);
    endtask

    task case_end;
        $display("case %s end", case_name);
    endtask
