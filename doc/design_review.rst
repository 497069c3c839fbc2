Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and reported
faults with a failing case each. The plan was then fixed, and no limit was
eased. A second reading of the plan later added two more cases (S1 and S2).
The first cut was then read as netlists and waveforms and run outside CI,
which gave Q1 to Q5. The last column names the run or test that covers each
finding in this project today, or the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Comparison polarity reversed. At VCM = VDD - 0.05 V only a pMOS diode
       could take the difference, and its 3x units fed the tail of the pair
       that is off. GmT at the rail fell to half and ratio_n was 1.
     - high
     - The difference is taken on two nodes, A (nMOS diode, drives three units
       beside the n tail) and B (pMOS diode, three units beside the p tail).
     - gmt prints ibn_rail_ratio and ibp_rail_ratio at every corner; tail_ratio
   * - R2
     - A pMOS and an nMOS diode on one node conduct from VDD to VSS above
       Vtn + |Vtp|, several hundred uA through both 3x mirrors.
     - high
     - One diode a node.
     - supply_current (idd) at typical; gmt tail currents
   * - R3
     - Buffer phase margin at fast and cold came to 54 degrees, 50 at the
       peak of the switching law, which five VCM points miss.
     - high
     - One phase sum over every pole at the peak GmT, second pole at three
       times the peak GBW, loop benches stepped by 25 mV.
     - loop_buffer and loop_gain10 at fast_cold, 25 mV steps
   * - R4
     - GBW at slow and hot about 4.1 MHz on the 4IB rails, and cut to 0.67 of
       that in the buffer with the output 50 mV from a rail.
     - high
     - GBW is measured in the gain-10 configuration with the output at REF.
       GmT/(2 pi Cm) is sized for 4.6 MHz at slow and hot on the rails, and
       the class-AB control keeps current in the idle output device.
     - loop_gain10.gbw_mhz at slow_hot; loop_buffer down to 0.05 V and up to
       VDD - 0.05 V
   * - R5
     - GmT taken from 2 pi f0 Cm |A| reads 11 % high or 9 % low with the
       Cm corner, which fails a correct model.
     - high
     - GmT is read as the differential current into the summing stage through
       zero-volt probes in benches/span_probe.spice.
     - gmt; tests/test_probe_netlist.py keeps span_probe equal to span_amp
       but for its probes
   * - R6
     - At 2.7 V slow and cold no single ip serves all test states, and at
       the wrong level the n tail sits in triode near 2.8 IB while the copy
       at ATEST still reads 4 IB.
     - medium
     - Each state has its own ip, and the testpin bench prints the main tail
       current beside the pin current.
     - testpin at slow_cold, tail_both_ua, tail_n_ua and tail_p_ua
   * - R7
     - A mismatch of about 3 % between IBn* and IBp* reaches the n tail
       three times over, so ratio_n falls below 3.6 in about 11 % of parts.
     - medium
     - Replica tails and copies sized for 1.2 % one sigma; a 5 % dead band is
       the fallback.
     - make mc-testpin, 40 samples, recorded in doc/records
   * - R8
     - Once input_stage is drawn, a schematic-only fault patch leaves the
       extracted netlist unchanged.
     - medium
     - Circuit faults patch the schematic and the layout script together.
     - tests/faults/comparison_diode.patch changes the schematic and the
       layout script together and must fail spec:tail_ratio in span.toml;
       tests/faults/mistyped_mirror_gate.patch changes the layout script only and
       must fail lvs in input_stage.toml
   * - R9
     - The process allows VGS of 3.3 V at L of 0.6 um (n) and 0.5 um (p);
       decoder and switch gates see the full supply, up to 3.6 V.
     - medium
     - Every device whose gate reaches a rail uses at least those lengths.
     - transient and testpin print max_vgs_v at every corner, which covers
       only the supply and the output devices' gates; testpin also prints
       max_gate_v and max_drain_v, the largest gate-to-source or
       gate-to-drain and drain-to-source voltage of every MOS device in the
       operating points of the three test states and normal mode, and the
       datasheet states them at 3.6 V
   * - R10
     - The distributed capacitance of R2 (about 1.3 pF) costs the gain-10
       loop about 14 degrees.
     - low
     - Budget states about 70 degrees.
     - loop_gain10, which simulates the rppd strings with their capacitance
   * - R11
     - Vov of 0.15 V means gm/ID of 13 per volt, not 10.
     - low
     - Text corrected.
     - none needed
   * - R12
     - CI on two cores is thin if a mismatch sample takes more than 10 s.
     - low
     - The time of one sample is measured on the first cut.
     - measured in the CI runs named in the README: 60 s median a sample
       with eight side by side on the schematic (whole test 897 s on 8
       cores); with the extracted input stage (116 device instances against
       42) 216 s median, and the whole test took 4369 s on 8 cores (3530 s
       in the repeat at 0feeb8e), beyond the aim of 30 minutes; with the
       model, the logic and four faults the CI run at 3f9d5c4 took 5002 s;
       the sample counts were kept and the time stays open
   * - S1
     - Gain error is never measured where one pair hands over to the other.
       With INN fixed the gain error equals dVos/dVCM, and an 8 mV offset
       difference between the pairs gives about 1.1 % there, while the three
       fixed input levels of the plan miss both transitions.
     - high
     - The gain bench holds INN on a 100 mV grid and steps INP in 5 mV steps
       through both transitions, and reports the worst local slope. The mc
       sample runs the same sweep under mismatch. The offset step across a
       hand-over is budgeted at 1.2 mV one sigma, about 0.6 % of slope at
       slow_cold: the n pair is 20 um by 6 um (0.9 mV one sigma), the p pair
       34 um by 3 um (0.6 mV), the bottom mirror that carries the common-mode
       dependent current is degenerated, and the tails run at about 0.23 V Vdsat so
       the hand-over spreads over about 0.4 V.
     - gain at every corner, mismatch_yield (mc) at slow_cold and slow_hot
   * - S2
     - Rows with a lone upper limit pass a dead amplifier if the error is
       signed: an output stuck at REF gives -100 %.
     - high
     - transient.error_pct and offset.shift_mv are the largest absolute value
       over their points, and model.gmt_error_pct is the largest absolute
       error over the VCM points.
     - tests/test_transient.py, tests/test_offset.py and tests/test_model.py
       with a negative error larger than the positive one
   * - Q1
     - Typical, gain 10, input common mode 0 to 0.4 V, mismatch seed 1: with
       the p pair's wells on VDD its GmT rises 2.7 %/V with common mode by
       body effect, so a 7.9 mV mismatch offset moves by about 0.19 mV/V
       (73 dB) in the p-only region.
     - medium (stretch row)
     - The p pair and its replica sit in one well, WP, tied to the pair's
       common source while the p tail runs and held at VDD while it is
       disabled. Holding the source itself at VDD turned the idle pairs on
       in the n-only state (doc/failures.rst).
     - cmrr under 40 mismatch samples; loop_buffer in the n-only window;
       testpin ratio_n
   * - Q2
     - The cmrr bench took a point as single-pair once the other tail
       carried under 1 % of the surviving one. At 0.7 % the fading pair is
       in weak inversion and still gives several percent of GmT, so the fit
       spans the start of the hand-over (66.6 dB against 73.2 dB).
     - medium
     - The offset deck takes an AC point wherever one tail carries under
       5 % of the other and reads each pair's transconductance from the
       probes. A region is the run of points where the other pair gives
       under 1 % of GmT, and the AC points must reach past its inner edge.
     - tests/test_offset.py, a weak-inversion case of known slope; offset
       and cmrr
   * - Q3
     - Typical, 40 mismatch samples: input offset 3.1 mV one sigma at
       mid-rail and 3.6 mV in the p-only region, worst 11 mV, mostly from
       the summing stage's current sources.
     - medium (no row)
     - The summing stage's top sources and bottom mirror are degenerated by
       4 kOhm of rppd and four times larger, with 5 pF bypasses on the mirror
       resistors to keep the buffer margin. The split before and after is in
       doc/failures.rst.
     - offset_spread_mid, offset_spread_n and offset_spread_p, stretch rows
       of this project on the cmrr bench's 40 samples
   * - Q4
     - After a change to n-only the unselected copy node ITP rose about
       0.2 V above VDD for a moment, so the ATEST switch saw more than the
       supply.
     - low
     - Switches in test_mux hold ITN at VSS and ITP at VDD whenever they are
       not selected. They are wide (8 um and 16 um), because 2 um switches
       still let the copies' gate charge lift ITP by 56 mV.
     - doc/records/mode-steps-fast_cold.txt: ITP at most 18 mV above VDD,
       ITN at most 8 mV below VSS, codes 00, 01, 11, 10, 00 at fast_cold
   * - Q5
     - The leaf schematics were written by two scripts that put every
       device on a grid with a label on each pin, so an edit in xschem was
       lost at the next run.
     - medium (style)
     - The schematics are drawn by topology and are the source. Only the
       rppd strings of gain_network are typed by a short script beside them.
     - the netlists of every cell were compared device for device with
       those of the scripts before they were deleted

Review of the landed IP
-----------------------

The plan's section on work beyond the specification was read against the CPU
time of the benches (B4, B5), and the landed IP was then read as netlists,
layout and waveforms with single benches run outside CI (F1 to F6). No binding
row failed. The runs named in the last column are those of the README's
section Results unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B4
     - Only the GmT sweep and the mc sample were budgeted. The loop benches
       took about 80 CPU minutes over five corners and a CI run 385, because
       every AC point solved its operating point afresh.
     - high
     - Every bench is budgeted (GmT sweep 20 s, mc or cmrr sample 30 s, loop
       or model bench 60 s a corner). Each AC point starts from the DC sweep
       step beside it, held by pins that its inductors open at every AC
       frequency (doc/failures.rst, CPU time of the AC sweeps).
     - .ci/run prints the wall and CPU time of make test;
       doc/records/speed-ac27498.txt gives each bench's time
   * - B5
     - Agreement "within the run-to-run resolution" is zero for deterministic
       benches, so a faster method could never pass or would pass on an
       unstated tolerance.
     - medium
     - Tolerances a figure: 0.1 % on GmT variation and model agreement,
       0.1 degree on phase margin, 0.5 % of GBW, 0.002 % on gain error.
     - doc/records/speed-ac27498.txt, every figure of the faster benches
       beside the same runs at ac27498
   * - F1
     - At 3.6 V the largest gate and drain voltage is 3.5998 V over 210 MOS
       devices, above the 3.3 V rating; the rppd model warns that V(i1,c)
       exceeds its vmax in summing_stage and bias.
     - high
     - The ratings are quoted from the SG13G2 Process Specification and
       checked by stretch rows; the datasheet states the exposure. No rppd
       body limit exists in the kit, and the warnings arise only during
       iteration, so the bodies stay.
     - stretch rows gate_voltage and drain_voltage, and max_resistor_body_v,
       on testpin at every corner
   * - F2
     - The p pair's overdrive at mid-rail is 0.118 to 0.140 V, moderate
       inversion, and GmT at slow_cold dips to 106.7 uS against 121.3 and
       118.5 uS at the rails.
     - high
     - Fixed under G1 below. A first resize to 0.21 V at IB = 10 uA raised
       the offset spread to 1.8 to 2.0 mV and model agreement to 12.6 %
       (doc/failures.rst, Pair overdrive at mid-rail).
     - row pair_overdrive on gmt.min_overdrive_v at every corner
   * - F3
     - The 3:1 units and replica tails sat 31.9 um (n) and 43.8 um (p) off the
       centroid of their tails, the comparison rows were not interleaved and
       the test copies were in other rows.
     - medium
     - Each tail fills two rows with one finger of every unit in each, the
       upper row turned about the centre; the comparison rows are split about
       their diodes. The script stops if a centroid is off by more than
       0.05 um.
     - layout/input_stage.tcl prints every centroid offset (all 0.000 um);
       LVS and the GmT row of input_stage.toml
   * - F4
     - The layout fault added a named special case to a loop, and the model
       fault redrew four devices over 64 fingers (29 CPU minutes in CI).
     - medium
     - mistyped_mirror_gate types one gate net of a 3:1 unit as VBN in the
       layout script's gate table; moderate_inversion types the p pair's
       width at ten times its value (now 260u for 26u), with the layout drawn
       to match.
     - the faults check of signoff run: lvs of input_stage.toml, and
       model_agreement of span.toml
   * - F5
     - The model's pair current had no limit, so a 0.5 V step slewed it at
       18.6 V/us against 7.8 V/us for the transistors.
     - low
     - Each pair's current stops at its own tail current.
     - tests/test_model.py compiles the model and checks the limit;
       model_agreement
   * - F6
     - Start-up was read from the end of the bench's own 5 us REF ramp.
     - low
     - Supply, REF and IBIAS ramp in 100 ns.
     - startup on the transient bench at every corner

Review of the IP with both pairs in moderate inversion
--------------------------------------------------------

The IP that closed the CPU budget was read again as netlists, operating points
and layout, with single operating-point, sensitivity and gmt runs outside CI
(G1 to G4), and every tester target was tried in a clean clone as a new user
would (U1 to U7). The last column names the row, bench or test that covers
each finding in the README's CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - GmT = (gm/ID) IB, so at IB = 10 uA pairs at 0.2 V of overdrive lose
       about 30 % of GmT, the offset rises as 1/GmT and smaller Miller
       capacitors cost the buffer margin. No single lever at 10 uA holds every
       row.
     - high
     - The tail unit IB is 14 uA: every tail, replica-tail, comparison and
       test-pin copy unit is 1.4 times wider on the same bias lines, with the
       10 uA reference unchanged. The pairs keep their gate area, n 14.5/8.3 um
       and p 26/4 um, so that the n-only and p-only rail GmT match. The top
       sources carry 56 uA, so the n-rail folding branch keeps 28 uA at 4 IB.
       The Miller capacitors stay.
     - pair_overdrive (gmt.min_overdrive_v) and every row of span.toml at the
       five corners
   * - G2
     - The summing stage's bottom mirror ran at 0.054 V of overdrive and gave
       about 65 % of the offset variance.
     - high
     - Twice the gate area (280/2.24 um); four times (400/3.2 um) cost the
       buffer loop its margin through the load on LB (52.3 degrees at
       fast_cold). The degeneration is 2.5 kOhm, because the headroom of G3
       leaves no more, so the mirror still gives most of the budget. The top
       sources are four times their gate area.
     - offset_budget at every corner; offset_spread_mid, offset_spread_n and
       offset_spread_p over 40 samples; phase_margin_buffer at fast_cold
   * - G3
     - The summing stage's top cascodes left saturation at the hot corners
       (Vsd 0.12 V against Vdsat 0.26 V at fast_hot), and the larger top
       current of G1 made it worse. The bottom cascode M7 left saturation at
       the n rail, where the bottom mirror's current falls to a third of its
       value at the p rail.
     - medium
     - Wider top sources and cascodes on 1.2 kOhm, VBPC from a diode on
       21 kOhm whose drop stays flat over temperature, and the input stage's
       copy cascodes on a line of their own (VBPCI). The bottom cascodes'
       diode sits in the summing stage with its source on SL and SR, so the
       mirror's Vds follows its own current (doc/failures.rst, Saturation of
       the summing stage).
     - saturation_margin (gmt.min_saturation_margin_v) at every corner, at
       least 50 mV
   * - G4
     - doc/failures.rst gave the offset of an older run beside newer figures,
       and a sigma of 40 samples cannot tell 1.45 from 1.5 mV.
     - low
     - The note is corrected, and the offset is sized from a budget by
       matched pair, with the 40-sample rows as the check.
     - offset_budget bench (make offset-budget), its table in the datasheet
   * - G5
     - The plan expects mobility reduction to lower the rail GmT, but over
       the overdrive the pairs reach (0.25 to 0.8 V) the square root of the
       drain current rises faster than linearly with the gate voltage, so
       the square-law model read 11 to 15 % low at the rails.
     - medium
     - The model's pair law is beta/(1 + theta Vov) with theta fitted to the
       pair devices' I-V curve over that window, and theta comes out
       negative at every corner (doc/model.rst).
     - model_agreement at every corner; tests/test_model.py
   * - U1
     - make gm-sweep, the README's first set-up command, exited at a missed
       row before it drew its plot.
     - high
     - Every tester target prints its figures with limits and verdicts and
       draws its plot whatever the verdict, then exits non-zero on a missed
       row; a run with no figures still fails.
     - tests/test_plot_gmt.py; make gm-sweep on a clean clone
   * - U2
     - CORNER and TM were checked only after set-up and stale prerequisites
       had run.
     - medium
     - All four variables are checked when the Makefile is read, and spaces
       around them are dropped alike.
     - make testmode TM=bad and make gm-sweep CORNER=" ss" stop before
       anything runs
   * - U3
     - testmode printed no limits or verdicts for the state asked for.
     - medium
     - Each figure of the state is printed with its row's limit, taken from
       the configuration, and its verdict.
     - tests/test_show_state.py, tests/test_limits.py
   * - U4
     - A run away from its corner's supply and temperature was named by the
       corner alone.
     - low
     - Targets name the process, supply and temperature they ran at.
     - tests/test_watch_samples.py, tests/test_plot_gmt.py
   * - U5
     - The README and the datasheet disagreed on which netlist each row used.
     - low
     - Both use one set of labels: extracted core, model against extracted
       core, and the schematic of gain_network and test_mux for tm_levels.
     - tests/test_datasheet.py
   * - U6
     - The CI run behind the README's figures was in no file.
     - low
     - doc/records/ci_record.py writes a record of each configuration's
       verdict and stage lines and the time lines from the log of .ci/run.
     - tests/test_ci_record.py; the record under doc/records
   * - U7
     - Every target reran pip, mc's last progress line followed its verdict,
       and the closed-loop figure's axis ran to 1 GHz with data to 50 MHz.
     - low
     - pip runs once behind a stamp, progress lines come first, and the axis
       ends where the curves leave the plot.
     - tests/test_watch_samples.py, tests/test_datasheet.py


Chopped mode
------------

The plan's section on the chopped mode was read with its hand calculations
before the cells were drawn (B1 to B3). The runs named in the last column are
those of the README's section Results unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Phases taken straight from CLK last as long as CLK is high or low, so
       the chopped offset averages to 1.1 Vos (2D - 1) for a duty D: 190 uV
       at three sigma for 48 % duty and 0.96 mV for 40 %, and a bench at
       50 % duty never shows it.
     - high
     - chop_clock divides CLK by two in a toggle flip-flop, so each phase
       lasts one CLK period whatever the duty. CLK is 200 to 500 kHz.
     - chop bench at 40 % duty (chop_offset_mid, chop_offset_n,
       chop_offset_p); chop_clock_phase_ratio at every corner; the fault
       chop_clock_divider, caught by chop_offset_mid
   * - B2
     - IM carried the feedback select's drains (about 0.1 pF) and IP none, so
       an opening chopper gate would leave about 30 fC more on one input,
       0.29 mV at 250 kHz in every part, and a three-sigma row about the
       mean would pass forty equal samples.
     - high
     - chopper_in loads IP and IM with three equal gates each, every gate
       with its own driver, and the rows hold every one of 40 samples to
       +/-100 uV at mid-rail and in both single-pair regions.
     - chop_offset_mid, chop_offset_n and chop_offset_p, every sample
   * - B3
     - A chopper after the feedback select would put two switches in the
       buffer loop before 2.1 pF of pair gate a side, about 56 degrees at
       fast_cold for a gate the size of the select.
     - medium
     - The feedback select and the input chopper are one set of gates in
       chopper_in, so the loop passes one switch in either phase.
     - loop_buffer (straight phase) and loop_buffer_crossed at every corner

Crossings of the corners
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Fast transistors, bcs passives, 2.7 V, -40 C: buffer margin 54.7
       degrees (crossed 54.5) at 0.85 V, output idle 122 uA.
     - medium
     - Class-AB control devices sized for their branch current, idle back to
       240 uA, M5 kept at twice M1.
     - the three fast_low_supply rows

Conditions of the figures
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Chopped residual given without its REF condition, the 20 pF load
       without the test buffer's need of it, start-up time undefined.
     - low
     - Conditions stated in README and datasheet, backed by two records.
     - chop-ref-level and buffer-load records
