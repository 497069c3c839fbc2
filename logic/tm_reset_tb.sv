`timescale 1ns / 1ps

module tm_reset_tb;

    // both pins left open, so only the pull-downs act on them
    wire tm1, tm0;

    wire feedback_tap, feedback_out, n_tail_off, p_tail_off, atest_n, atest_p;

    tm_decode dut (
        .tm1(tm1), .tm0(tm0),
        .feedback_tap(feedback_tap), .feedback_out(feedback_out),
        .n_tail_off(n_tail_off), .p_tail_off(p_tail_off),
        .atest_n(atest_n), .atest_p(atest_p)
    );

    `include "tm_table.svh"

    integer unknown_outputs = 0;
    integer failures = 0;
    reg [5:0] levels;
    reg [5:0] wanted;
    integer index;

    initial begin
        load_table;
        #10;
        levels = {feedback_tap, feedback_out, n_tail_off, p_tail_off, atest_n, atest_p};
        wanted = table_levels[2'b00];
        for (index = 0; index < 6; index = index + 1)
            if (levels[index] === 1'bx || levels[index] === 1'bz)
                unknown_outputs = unknown_outputs + 1;
            else if (levels[index] !== wanted[index])
                failures = failures + 1;
        $display("levels %b with the pins open, normal mode is %b", levels, wanted);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
