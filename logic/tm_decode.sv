module tm_decode (
    input  wire tm1,
    input  wire tm0,
    output wire feedback_tap,
    output wire feedback_out,
    output wire n_tail_off,
    output wire p_tail_off,
    output wire atest_n,
    output wire atest_p
);

`ifndef SYNTHESIS
    // the pull-downs are the long nMOS of test_mux, which the standard cells do not have
    pulldown pull_tm1 (tm1);
    pulldown pull_tm0 (tm0);
`endif

    assign feedback_tap = ~(tm1 | tm0);
    assign feedback_out = tm1 | tm0;
    assign n_tail_off   = tm1 & ~tm0;
    assign p_tail_off   = ~tm1 & tm0;
    assign atest_n      = tm0;
    assign atest_p      = tm1 & ~tm0;

endmodule
