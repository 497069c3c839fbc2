// decoded levels by code, {feedback_tap, feedback_out, n_tail_off, p_tail_off, atest_n, atest_p}
reg [5:0] table_levels [0:3];

function automatic bit binary(input integer value);
    binary = value == 0 || value == 1;
endfunction

task automatic load_table;
    reg [8*512-1:0] path;
    reg [8*512-1:0] line;
    integer file, fields, line_number;
    integer tm1, tm0, tap, out, n_off, p_off, at_n, at_p;
    reg [3:0] seen;
    begin
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);

        seen = 4'b0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number = line_number + 1;
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d", tm1, tm0, tap, out, n_off, p_off, at_n, at_p);
            // comment and blank lines give no field
            if (fields <= 0)
                continue;
            if (fields != 8)
                $fatal(1, "%0s:%0d: %0d fields where 8 are expected", path, line_number, fields);
            if (!binary(tm1) || !binary(tm0) || !binary(tap) || !binary(out)
                    || !binary(n_off) || !binary(p_off) || !binary(at_n) || !binary(at_p))
                $fatal(1, "%0s:%0d: a field is not 0 or 1", path, line_number);
            if (seen[{tm1[0], tm0[0]}])
                $fatal(1, "%0s:%0d: code %0d%0d given twice", path, line_number, tm1, tm0);
            seen[{tm1[0], tm0[0]}] = 1'b1;
            table_levels[{tm1[0], tm0[0]}] = {tap[0], out[0], n_off[0], p_off[0], at_n[0], at_p[0]};
        end
        $fclose(file);
        if (seen != 4'b1111)
            $fatal(1, "%0s: codes missing, seen %b", path, seen);
    end
endtask
