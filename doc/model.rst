Behavioural model
=================

The behavioural model of span_amp is written in Verilog-A (model/span_amp.va)
and compiled by OpenVAF for ngspice. It holds two modules. span_input is the
input stage, with the replica tail currents as functions of the op-amp input
common mode, the 3:1 switching law and the pair law of both pairs. span_gain
is the summing node with its finite DC gain and dominant pole, followed by an
output that is held inside the rails. The subcircuit
span_amp_model (model/span_amp_model.spice) joins them through the zero-volt
probe vprobe_sum and adds the gain network of 2 and 20 units of 10 kOhm.

Its ports follow the order of span_amp, without IBIAS, TM1, TM0 and ATEST,
which the model does not have.

========== ================================================================
port       in the model
========== ================================================================
VDD, VSS   supply, sensed only, so the model draws no supply current
INP, INN   sense inputs, through the gain network as on span_amp
REF, OUT   output reference and output, as on span_amp
CHOP       above VDD/2 selects the chopped offset; a 1 MOhm pull-down
           holds an open pin low, as the pull-downs of span_amp do
CLK        no connection inside, because the model does not chop
========== ================================================================

Equations
---------

With VCM the mean of ip and im and x the distance of VCM from the rail that
turns a pair off (VCM for the n pair, VDD - VCM for the p pair), each replica
tail follows

    I*(x) = Isat (1 + s (x - VDD/2)) / (1 + exp(-(x - xe)/w))^k

The main tails follow the switching law, with max(0, d) rounded over 10 nA:

    IBn = IBn* + 3 max(0, IBn* - IBp*)
    IBp = IBp* + 3 max(0, IBp* - IBn*)

Each pair device follows the pair law, with beta and theta of its own pair
(betan and thetan for the n pair, betap and thetap for the p pair):

    ID = (beta/2) Vov^2 / (1 + theta Vov)    for Vov > 0, and 0 below

Its overdrive at a drain current and its transconductance are then

    Vov(ID) = 2 ID / (sqrt(theta^2 ID^2 + 2 beta ID) - theta ID)
    gm(ID)  = (beta/2) Vov (2 + theta Vov) / (1 + theta Vov)^2

With v = v(ip) - v(im) - Vos, where Vos is vos while CHOP is below VDD/2
and vos_chop above it, the n pair delivers into the summing node

    In = ID(c + v/2) - ID(c - v/2),    where ID(c + v/2) + ID(c - v/2) = IBn

with c the common overdrive of the pair. In reaches IBn sign(v) at
|v| = Vov(IBn) and stays there beyond. The p pair is the same with betap,
thetap and IBp. The model finds c by eight Newton steps from
c = Vov(IBn) - |v|/2, where the side driven higher carries the whole tail. The
sum of both currents is convex and rises with c, so the steps approach the
root from above, never reach the pole of a negative theta at Vov = -1/theta,
and end at rounding error for every tail from 1 fA (the model adds 1 fA to
each tail, so that no tail is zero). For a small v the sum of both pairs is
GmT v, with

    GmT = gm_n(IBn/2) + gm_p(IBp/2)

which is sqrt(betan IBn) + sqrt(betap IBp) for theta = 0.

The summing node has r_sum and c_sum to mid-supply, so the DC gain is
GmT r_sum and the dominant pole 1/(2 pi r_sum c_sum). A large input step
slews the output at (IBn + IBp)/c_sum at most.

Parameters
----------

Every parameter is taken from simulations of the transistor blocks at the
corner of the run, on the netlist that the run simulates (with the input
stage extracted). None is fitted to the GmT curve that the model is compared
with.

========================= ==================================================================
parameter                 source
========================= ==================================================================
in_*, ip_* (Isat, s, xe,  replica tail currents against VCM, read by zero-volt probes placed
w, k)                     at the replica tails in a copy of the netlist, gain-10
                          configuration over the VCM points of the gmt bench
beta_n, beta_p, theta_n,  drain current of the pair devices M1 and M3 against gate voltage,
theta_p                   with the fingers, W and L read from the netlist and the drain,
                          source and bulk held at their mid-rail operating point
vos                       v(ip) - v(im) at the mid-rail operating point
vos_chop                  -(10/11) times the offset that the chop bench's transient gives
                          in its mid-rail window, run at the corner on the same netlist
                          (section Chopped mode)
r_sum, c_sum              open-loop gain v(out)/(v(ip) - v(im)) from 1 Hz to 100 MHz at
                          mid-rail, DC gain and -3 dB frequency
========================= ==================================================================

beta, theta and the threshold are fitted together to sqrt(ID), by least
squares, over an overdrive window from 6 thermal voltages above the fitted
threshold (0.155 V at 27 C) to 0.9 V, and the window moves with the threshold
until the two agree. Each pair device works from IB/2 at mid-rail to 2 IB on
the 4 IB rails, which is 0.25 to 0.41 V and 0.51 to 0.78 V of overdrive under
the fitted law over the five corners of the runs below, so the window covers
every current that a pair device carries. Moderate inversion has ended at its
lower end. Both ends are set by the device and not by the pair's operating
currents, so a pair that runs in moderate inversion shows up as a model error
instead of being absorbed into beta and theta. The gate sweep runs to 2 V
above the source, and the bench stops if it ends below the top of the window.

theta comes out negative at every corner. Over the window the slope of
sqrt(ID) against the gate voltage still rises, so the effective beta grows
with the overdrive and mobility reduction does not yet dominate. The slope
peaks at 1.04 V of overdrive or above for the n device, and at 0.49 to 0.84 V
for the p device, near its rail operating point at the cold corners, where
theta_p is smallest. The square law fitted from 6 thermal voltages to 0.4 V
of overdrive therefore put the model below the transistors at nearly every
point, by up to 7 % at mid-rail and 9 % on the p pair's rail, and by 8 to
15 % on the n pair's rail (the column before in the results).

Comparison with the transistors
-------------------------------

The command bench model (benches/model.py) makes the block runs, fits the
parameters, compiles the model into its own run folder and runs it over the
op-amp input points of the gmt bench, 0.05 V to VDD - 0.05 V in 25 mV steps.
It then runs the transistors' GmT on the same netlist with the gmt bench's
own sweep (AC at 1 kHz, drive on INN, differential current of the four pair
probes over v(ip) - v(im)). The model's GmT is read the same way, from
vprobe_sum. gmt_error_pct is the largest absolute difference over those
points, in percent of the transistors' GmT, and model_agreement holds it to
the specification's 10 % at every corner. `make model-check` runs the bench at
one corner and prints the comparison point by point.

The bench also runs the model once with CHOP high at mid-rail, with INP, INN
and REF on one level as in the chop bench, and reads its offset as
(OUT - REF)/10 (offset_chop_model_uv) beside the transistors' figure from the
chop bench's transient (offset_chop_transistors_uv). model_agreement is a row
on GmT, so this point enters no row and is printed with the bench's other
figures.

The planted fault tests/faults/moderate_inversion.patch types the width of
the p input pair (M3, M4) as 260u instead of 26u in the schematic, and the
layout script draws the pair to match. The fitted beta_p rises tenfold, but
with IB/2 a side the pair then runs at about 0.1 V of overdrive, below the
fit window, in moderate inversion, where its transconductance stays well
below the law, and model_agreement fails.

Results
-------

The figures below come from single-bench runs of
`signoff sim signoff/span.toml model --corner NAME`, one corner a run, with
the input stage extracted and one ngspice thread. The column before is the
square-law model at commit e5f448b, and every other column is the pair law at
commit 4c4c6a8. CPU time is user and system time of the whole `signoff sim`
command.

============ ========== ========= ============ =============== ============== =========
corner       before (%) after (%) worst VCM    beta_n, beta_p  theta_n,       CPU time
                                  after (V)    (uA/V2)         theta_p (1/V)  (s)
============ ========== ========= ============ =============== ============== =========
typical      12.66      4.64      2.700        119.8, 148.1    -0.273, -0.098 18.1
slow_cold    14.63      4.62      1.975        136.2, 198.4    -0.335, -0.046 16.8
slow_hot     12.33      6.38      2.225        76.6, 86.9      -0.234, -0.165 16.1
fast_cold    14.02      4.06      2.975        155.4, 220.3    -0.338, -0.039 20.4
fast_hot     11.29      5.14      3.200        89.3, 96.9      -0.232, -0.159 20.0
============ ========== ========= ============ =============== ============== =========

Before, the worst point lay on the n pair's rail at every corner. With the
pair law, mid-rail agrees within 2.6 %, and the worst point lies at the end
of the upper transition, where the p pair has nearly turned off. There the
fitted replica tail still gives the p pair 0.36 to 0.46 uA against 0.12 to
0.23 uA in the transistors. With the transistors' own main tails (tails.dat
of each run) in the same GmT formula, worked out outside the bench, the error
at those points falls by 1.1 to 2.9 points, to 1.7 to 4.5 %.

With the fault, in a copy of commit 4c4c6a8 with the patch applied and the
netlists and layout rebuilt by `make -B netlist layout`, the bench gave
24.2 % at typical (VCM = 1.175 V, beta_p 1469 uA/V2) and 24.2 % at slow_hot
(VCM = 1.25 V, beta_p 862 uA/V2), below mid-rail, where the wide pair
carries about IB/2 a side. The other three corners were not run with the
fault.

Chopped mode
------------

With CHOP high the model keeps every equation above and takes vos_chop in
place of vos. vos_chop is the residual input offset of the chopped amplifier
averaged over whole chopping periods, and the model gives that average only.
It leaves out the ripple at OUT at the chopping frequency (19.8 mV peak to
peak at mid-rail at typical, chop bench at commit f01159e) and the charge
injection of the choppers at each clock edge with the settling that follows
it. The model's OUT therefore stands for OUT averaged over whole chopping
periods. A system simulation with the model must read OUT averaged over
whole chopping periods, as the sensor chip's decimation filter does, and a
reading over part of a period must allow for the ripple.

The model bench runs the chop bench's own deck (benches/chop.spice) at the
corner with the corner's header and netlist, one transient of three windows
of one chopping period each, at mid-rail, in the n-only region and in the
p-only region, with CLK at 500 kHz and 40 % duty. It reads the transient
with the chop bench's own measurement, which gives the period-averaged
offset at the amplifier's inputs as (OUT - REF)/10. vos and vos_chop are
instead the difference v(ip) - v(im) that the loop holds. With INP, INN and
REF on one level, OUT - REF = -11 (v(ip) - v(im)) in the gain-10
configuration, so vos_chop is -10/11 of the mid-rail figure. vos_chop holds
for CLK at 500 kHz, the top of its range. The charge injection term of the
residual scales with the clock (estuary-span architecture, section Chopped
mode), and the model does not follow it.

The mid-rail window is taken because the model carries one offset over the
whole common-mode range, and vos is taken at mid-rail too, so CHOP changes
one parameter at one operating point. The two single-pair windows of the
same transient are printed beside it (offset_chop_n_uv and
offset_chop_p_uv). They lie up to 34 uV from the mid-rail figure in the runs
below, and that dependence on the common mode is left out of the model as
well.

The figures below come from the model bench in the `.ci/run` of commit
9facb32 (README, Results), one corner a run, with the input stage extracted.
Every column but vos_chop is (OUT - REF)/10 averaged over the window. The
transistors' mid-rail column is the chop bench's vos_mid_uv for the same
netlist. The model with CHOP high agrees with the transistors within 0.03
uV, 0.05 % of the figure, at every corner. The 10 Ohm source on INN, which
both benches hold, lowers the noise gain from 11 by that much, and the
conversion to vos_chop takes the ideal 11. gmt_error_pct in the same runs is
4.64, 4.62, 6.38, 4.06 and 5.13 %. The bench took about 60 s a corner in
that run (times of its run folders), against 53 s at typical before the
chopped offset was added (single-bench run at d7d862d on a loaded machine).

============ ========== =========== =========== =========== ===========
corner       vos_chop   mid-rail,   mid-rail,   n-only,     p-only,
             (uV)       transistors model       transistors transistors
                        (uV)        (uV)        (uV)        (uV)
============ ========== =========== =========== =========== ===========
typical      15.11      -16.62      -16.62      -14.89      -31.03
slow_cold    -0.77      0.85        0.85        1.91        -13.13
slow_hot     6.49       -7.14       -7.14       -2.42       -29.98
fast_cold    -24.45     26.90       26.88       28.35       6.90
fast_hot     42.26      -46.49      -46.47      -80.19      -59.46
============ ========== =========== =========== =========== ===========
