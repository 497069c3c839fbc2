// OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so the model stays continuous-time

`include "constants.vams"
`include "disciplines.vams"

// input stage: replica tails against the op-amp input common mode, the 3:1 switching law
// and the current of both pairs under the pair law, delivered as one current into sum
module span_input(ip, im, sum, vdd, vss, chop);
    inout ip, im, sum, vdd, vss, chop;
    electrical ip, im, sum, vdd, vss, chop;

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

    // pair law
    parameter real beta_n = 250e-6 from (0:inf);
    parameter real beta_p = 250e-6 from (0:inf);
    parameter real theta_n = 0 from (-10:10);
    parameter real theta_p = 0 from (-10:10);
    parameter real vos = 0 from (-1:1);

    // offset with CHOP high, averaged over whole chopping periods
    parameter real vos_chop = 0 from (-1:1);

    // rounding of max(0, x) in the switching law
    parameter real smooth = 10e-9 from (0:inf);

    real supply, vcm, vd, offset, xn, xp, ibn_rep, ibp_rep, ibn, ibp, tail_n, tail_p;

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

    // drain current of one device, zero below its threshold
    analog function real law_current;
        input beta, theta, vov;
        real beta, theta, vov, on;
        begin
            on = max(vov, 0.0);
            law_current = 0.5 * beta * on * on / (1.0 + theta * on);
        end
    endfunction

    analog function real law_gm;
        input beta, theta, vov;
        real beta, theta, vov, on;
        begin
            on = max(vov, 0.0);
            law_gm = 0.5 * beta * on * (2.0 + theta * on) / ((1.0 + theta * on) * (1.0 + theta * on));
        end
    endfunction

    // overdrive at a drain current, written so that neither sign of theta cancels
    analog function real law_overdrive;
        input beta, theta, current;
        real beta, theta, current;
        law_overdrive = 2.0 * current
            / (sqrt(theta * theta * current * current + 2.0 * beta * current) - theta * current);
    endfunction

    // drain current difference of a pair on its tail, which it reaches at v = law_overdrive(tail)
    analog function real pair_current;
        input beta, theta, tail, v;
        real beta, theta, tail, v, common, plus, minus, excess;
        integer step;
        begin
            // Newton steps on the common overdrive, from where the side driven higher carries the whole
            // tail. The sum of both currents is convex and rising in it, so the steps fall onto the root
            // from above and never reach the pole of a negative theta. Eight reach rounding error for any
            // tail from 1 fA up.
            common = law_overdrive(beta, theta, tail) - 0.5 * abs(v);
            for (step = 0; step < 8; step = step + 1) begin
                plus = common + 0.5 * v;
                minus = common - 0.5 * v;
                excess = law_current(beta, theta, plus) + law_current(beta, theta, minus) - tail;
                common = common - excess / (law_gm(beta, theta, plus) + law_gm(beta, theta, minus));
            end
            pair_current = law_current(beta, theta, common + 0.5 * v) - law_current(beta, theta, common - 0.5 * v);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        vcm = 0.5 * (V(ip, vss) + V(im, vss));
        vd = V(ip, im);
        offset = (V(chop, vss) > 0.5 * supply) ? vos_chop : vos;

        // a logistic edge to a power, written through softplus so that it cannot overflow
        xn = (vcm - in_edge) / in_width;
        xp = (supply - vcm - ip_edge) / ip_width;
        ibn_rep = in_sat * (1.0 + in_slope * (vcm - 0.5 * supply)) * exp(-in_power * softplus(-xn));
        ibp_rep = ip_sat * (1.0 + ip_slope * (0.5 * supply - vcm)) * exp(-ip_power * softplus(-xp));

        ibn = ibn_rep + 3.0 * smooth_max(ibn_rep - ibp_rep, smooth);
        ibp = ibp_rep + 3.0 * smooth_max(ibp_rep - ibn_rep, smooth);

        // 1 fA on each tail keeps the overdrive off 0/0 where a tail is fully off
        tail_n = ibn + 1e-15;
        tail_p = ibp + 1e-15;

        I(vss, sum) <+ pair_current(beta_n, theta_n, tail_n, vd - offset)
            + pair_current(beta_p, theta_p, tail_p, vd - offset);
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
