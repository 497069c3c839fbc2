Behavioural model
=================

The behavioural model of span_amp is written in Verilog-A (model/span_amp.va)
and compiled by OpenVAF for ngspice. It holds two modules. span_input is the
input stage, with the replica tail currents as functions of the op-amp input
common mode, the 3:1 switching law and the pair law of both pairs. span_gain
is the summing node with its finite DC gain and dominant pole, followed by an
output that is held inside the rails. The subcircuit
span_amp_model (model/span_amp_model.spice) joins them through the zero-volt
probe vprobe_sum and adds the gain network of 2 and 20 units of 10 kOhm, so
the model has the ports of span_amp.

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

With v = v(ip) - v(im) - Vos, the n pair delivers into the summing node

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
