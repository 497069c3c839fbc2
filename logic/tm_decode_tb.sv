`timescale 1ns / 1ps

module tm_decode_tb;

    reg  tm1_drive = 1'b0;
    reg  tm0_drive = 1'b0;
    wire tm1 = tm1_drive;
    wire tm0 = tm0_drive;

    wire feedback_tap, feedback_out, n_tail_off, p_tail_off, atest_n, atest_p;
    wire [3:0] gain;
    wire [2:0] tail_n_ib, tail_p_ib, atest_ib;
    wire [1:0] atest_source;

    tm_decode dut (
        .tm1(tm1), .tm0(tm0),
        .feedback_tap(feedback_tap), .feedback_out(feedback_out),
        .n_tail_off(n_tail_off), .p_tail_off(p_tail_off),
        .atest_n(atest_n), .atest_p(atest_p)
    );

    amp_states model (
        .feedback_tap(feedback_tap), .feedback_out(feedback_out),
        .n_tail_off(n_tail_off), .p_tail_off(p_tail_off),
        .atest_n(atest_n), .atest_p(atest_p),
        .gain(gain), .tail_n_ib(tail_n_ib), .tail_p_ib(tail_p_ib),
        .atest_source(atest_source), .atest_ib(atest_ib)
    );

    `include "tm_table.svh"

    localparam [1:0] OPEN = 2'd0, N_COPY = 2'd1, P_COPY = 2'd2;

    typedef struct packed {
        logic [3:0] gain;
        logic [2:0] tail_n_ib;
        logic [2:0] tail_p_ib;
        logic [1:0] atest_source;
        logic [2:0] atest_ib;
    } amp_state;

    // amplifier state of each code: normal, n-only, p-only, both-on readout
    function automatic amp_state expected_state(input [1:0] code);
        case (code)
            2'b00: expected_state = {4'd10, 3'd1, 3'd1, OPEN,   3'd0};
            2'b01: expected_state = {4'd1,  3'd4, 3'd0, N_COPY, 3'd4};
            2'b10: expected_state = {4'd1,  3'd0, 3'd4, P_COPY, 3'd4};
            2'b11: expected_state = {4'd1,  3'd1, 3'd1, N_COPY, 3'd1};
        endcase
    endfunction

    integer failures = 0;
    integer checks = 0;
    integer transitions = 0;

    task automatic compare(input [8*16-1:0] name, input [1:0] code, input [15:0] seen, input [15:0] wanted);
        if (seen !== wanted) begin
            failures = failures + 1;
            $display("code %b at %0t: %0s is %0b, table gives %0b", code, $time, name, seen, wanted);
        end
    endtask

    task automatic check(input [1:0] code);
        reg [5:0] wanted;
        amp_state state;
        begin
            wanted = table_levels[code];
            state = expected_state(code);
            checks = checks + 1;
            compare("feedback_tap", code, feedback_tap, wanted[5]);
            compare("feedback_out", code, feedback_out, wanted[4]);
            compare("n_tail_off",   code, n_tail_off,   wanted[3]);
            compare("p_tail_off",   code, p_tail_off,   wanted[2]);
            compare("atest_n",      code, atest_n,      wanted[1]);
            compare("atest_p",      code, atest_p,      wanted[0]);
            compare("gain",         code, gain,         state.gain);
            compare("tail_n_ib",    code, tail_n_ib,    state.tail_n_ib);
            compare("tail_p_ib",    code, tail_p_ib,    state.tail_p_ib);
            compare("atest_source", code, atest_source, state.atest_source);
            compare("atest_ib",     code, atest_ib,     state.atest_ib);
        end
    endtask

    task automatic apply(input [1:0] code);
        begin
            {tm1_drive, tm0_drive} = code;
            #10;
            check(code);
        end
    endtask

    // every ordered pair of codes, each code checked before and after its change
    integer from, to;
    initial begin
        load_table;
        for (from = 0; from < 4; from = from + 1)
            for (to = 0; to < 4; to = to + 1)
                if (to != from) begin
                    apply(from[1:0]);
                    apply(to[1:0]);
                    transitions = transitions + 1;
                end
        $display("transitions = %0d", transitions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
