// OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so the model stays continuous-time

`include "constants.vams"
`include "disciplines.vams"

// input stage: replica tails against the op-amp input common mode, the 3:1 switching law
// and the square-law current of both pairs, delivered as one current into sum
module span_input(ip, im, sum, vdd, vss);
    inout ip, im, sum, vdd, vss;
    electrical ip, im, sum, vdd, vss;

    // n replica tail
    parameter real in_sat = 10e-6 from (0:inf);
    parameter real in_slope = 0 from (-10:10);
    parameter real in_edge = 0.7 from (-inf:inf);
    parameter real in_width = 0.05 from (0:inf);
    parameter real in_power = 1 from (0:inf);

    // p replica tail, its edge measured down from vdd
    parameter real ip_sat = 10e-6 from (0:inf);
    parameter real ip_slope = 0 from (-10:10);
    parameter real ip_edge = 0.7 from (-inf:inf);
    parameter real ip_width = 0.05 from (0:inf);
    parameter real ip_power = 1 from (0:inf);

    parameter real beta_n = 250e-6 from (0:inf);
    parameter real beta_p = 250e-6 from (0:inf);
    parameter real vos = 0 from (-1:1);

    // rounding of max(0, x) in the switching law
    parameter real smooth = 10e-9 from (0:inf);

    real supply, vcm, vd, xn, xp, ibn_rep, ibp_rep, ibn, ibp, tail_n, tail_p;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    endfunction

    analog function real smooth_max;
        input x, width;
        real x, width;
        smooth_max = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    // drain current difference of a square-law pair, all of its tail beyond sqrt(2 tail / beta)
    analog function real pair_current;
        input beta, tail, v;
        real beta, tail, v;
        begin
            if (abs(v) < sqrt(2.0 * tail / beta))
                pair_current = 0.5 * beta * v * sqrt(4.0 * tail / beta - v * v);
            else if (v > 0.0)
                pair_current = tail;
            else
                pair_current = -tail;
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        vcm = 0.5 * (V(ip, vss) + V(im, vss));
        vd = V(ip, im);

        // a logistic edge to a power, written through softplus so that it cannot overflow
        xn = (vcm - in_edge) / in_width;
        xp = (supply - vcm - ip_edge) / ip_width;
        ibn_rep = in_sat * (1.0 + in_slope * (vcm - 0.5 * supply)) * exp(-in_power * softplus(-xn));
        ibp_rep = ip_sat * (1.0 + ip_slope * (0.5 * supply - vcm)) * exp(-ip_power * softplus(-xp));

        ibn = ibn_rep + 3.0 * smooth_max(ibn_rep - ibp_rep, smooth);
        ibp = ibp_rep + 3.0 * smooth_max(ibp_rep - ibn_rep, smooth);

        // 1 fA on each tail keeps the square roots off zero where a tail is fully off
        tail_n = ibn + 1e-15;
        tail_p = ibp + 1e-15;

        I(vss, sum) <+ pair_current(beta_n, tail_n, vd - vos) + pair_current(beta_p, tail_p, vd - vos);
    end
endmodule

// summing node and output: finite DC gain with one dominant pole, output held inside the rails
module span_gain(sum, out, vdd, vss);
    inout sum, out, vdd, vss;
    electrical sum, out, vdd, vss;

    parameter real r_sum = 1e9 from (0:inf);
    parameter real c_sum = 1e-12 from (0:inf);
    parameter real r_out = 10 from (0:inf);
    parameter real headroom = 0.05 from [0:inf);

    real centre, level, low, high, drive;

    analog begin
        centre = 0.5 * V(vdd, vss);
        level = V(sum, vss);
        low = headroom;
        high = V(vdd, vss) - headroom;

        I(sum, vss) <+ (level - centre) / r_sum + c_sum * ddt(level);

        // soft limit to the rails, linear around the centre
        drive = centre + 0.5 * (high - low) * tanh((level - centre) / (0.5 * (high - low)));
        I(out, vss) <+ (V(out, vss) - drive) / r_out;
    end
endmodule
