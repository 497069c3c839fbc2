module amp_states (
    input  wire       feedback_tap,
    input  wire       feedback_out,
    input  wire       n_tail_off,
    input  wire       p_tail_off,
    input  wire       atest_n,
    input  wire       atest_p,
    output reg  [3:0] gain,
    output reg  [2:0] tail_n_ib,
    output reg  [2:0] tail_p_ib,
    output reg  [1:0] atest_source,
    output reg  [2:0] atest_ib
);

    localparam [1:0] OPEN = 2'd0, N_COPY = 2'd1, P_COPY = 2'd2, SHORTED = 2'd3;

    // gain 0 stands for an inverting input tied to both nodes or to none
    always @* begin
        case ({feedback_tap, feedback_out})
            2'b10:   gain = 4'd10;
            2'b01:   gain = 4'd1;
            2'b00, 2'b11: gain = 4'd0;
            default: gain = 4'bx;
        endcase

        // a lone tail is raised to 4 IB by the 3:1 mirror
        case ({n_tail_off, p_tail_off})
            2'b00: begin tail_n_ib = 3'd1; tail_p_ib = 3'd1; end
            2'b01: begin tail_n_ib = 3'd4; tail_p_ib = 3'd0; end
            2'b10: begin tail_n_ib = 3'd0; tail_p_ib = 3'd4; end
            2'b11: begin tail_n_ib = 3'd0; tail_p_ib = 3'd0; end
            default: begin tail_n_ib = 3'bx; tail_p_ib = 3'bx; end
        endcase

        case ({atest_n, atest_p})
            2'b00:   begin atest_source = OPEN;    atest_ib = 3'd0; end
            2'b10:   begin atest_source = N_COPY;  atest_ib = tail_n_ib; end
            2'b01:   begin atest_source = P_COPY;  atest_ib = tail_p_ib; end
            2'b11:   begin atest_source = SHORTED; atest_ib = 3'd0; end
            default: begin atest_source = 2'bx;    atest_ib = 3'bx; end
        endcase
    end

endmodule
