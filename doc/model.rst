Behavioural model
=================

The behavioural model of span_amp is written in Verilog-A (model/span_amp.va)
and compiled by OpenVAF for ngspice. It holds two modules. span_input is the
input stage, with the replica tail currents as functions of the op-amp input
common mode, the 3:1 switching law and the square-law transconductance of both
pairs. span_gain is the summing node with its finite DC gain and dominant pole,
followed by an output that is held inside the rails. The subcircuit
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

Each pair is a square-law pair on its own tail. With v = v(ip) - v(im) - Vos,
the n pair delivers into the summing node

    In = (betan/2) v sqrt(4 IBn/betan - v^2)    for |v| < sqrt(2 IBn/betan)
    In = IBn sign(v)                            beyond

and the p pair the same with betap and IBp. For a small v the sum of both is
GmT v, with

    GmT = sqrt(betan IBn) + sqrt(betap IBp)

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
beta_n, beta_p            drain current of the pair devices M1 and M3 against gate voltage,
                          with the fingers, W and L read from the netlist and the drain,
                          source and bulk held at their mid-rail operating point
vos                       v(ip) - v(im) at the mid-rail operating point
r_sum, c_sum              open-loop gain v(out)/(v(ip) - v(im)) from 1 Hz to 100 MHz at
                          mid-rail, DC gain and -3 dB frequency
========================= ==================================================================

beta is fitted to sqrt(ID) over the strong-inversion part of the curve, from
6 thermal voltages of overdrive above the device's own threshold (0.155 V at
27 C) to 0.4 V, with the threshold taken from the same fit. The window is set
by the device and not by the pair's operating currents, so a pair that runs
in moderate inversion shows up as a model error instead of being absorbed
into beta.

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
the p input pair (M3, M4) as 340u instead of 34u in the schematic, and the
layout script draws the pair to match. The fitted beta_p rises tenfold, but
the pair then runs in moderate inversion, where its transconductance stays
well below the square law, and model_agreement fails.

Results
-------

The figures below come from single-bench runs of
`signoff sim signoff/span.toml model --corner NAME` at commit 3a987e9, one
corner a run, with the input stage extracted and one ngspice thread. The
fault figures come from the same bench in a clone with the patch applied and
the netlists and layout rebuilt by `make -B netlist layout`.

============ =================== ================== ============== =============
corner       gmt_error_pct (%)   worst VCM (V)      beta_n, beta_p run time (s)
                                                    (uA/V2)
============ =================== ================== ============== =============
typical      6.95                1.050              260, 262       193
slow_cold    7.41                1.600              300, 343       177
slow_hot     7.71                2.650              164, 159       119
fast_cold    7.56                0.975              343, 380       227
fast_hot     6.10                0.925              192, 177       145
============ =================== ================== ============== =============

After the pair currents were limited at their tails, the bench gave the same
figures at typical (6.95 %) and slow_hot (7.71 %), as it compares small-signal
GmT only. The other corners were not rerun.

With the fault, in a clone of commit 771a9c7 at fast_cold, the bench gave
43.2 % at VCM = 2.075 V, with betas of 343 and 3768 uA/V2, in 251 s. The
fault changes only a width, so the extracted netlist keeps its size and the
run takes about as long as the bench without it. These runs solved a fresh
operating point for each AC point of the transistors' GmT sweep, which took
nearly all of the time; the sweep now starts each point from its DC step
(doc/failures.rst, CPU time of the AC sweeps).

The CI run at 44c6e36 (the README's section Results), with the limited pair
currents, the redrawn input stage and the pinned sweeps, gave 6.95, 7.40,
7.71, 7.56 and 6.08 % at typical, slow_cold, slow_hot, fast_cold and
fast_hot, about 20 s of CPU a corner, and the fault 42.2 to 50.5 % at the
five corners.
