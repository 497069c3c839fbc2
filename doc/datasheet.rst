.. Written by make datasheet (doc/datasheet.py) from doc/datasheet_template.rst and the last signoff run. Edit the template, not this file.

estuary-span
============

Rail-to-rail input difference amplifier, gain 10 V/V, for IHP SG13G2
----------------------------------------------------------------------

estuary-span measures shunts and bridges at either supply rail. An operational
amplifier and four rppd resistor strings give OUT = REF + 10 (INP - INN) for
sense inputs anywhere from VSS to VDD, with a 20 pF load, from 2.7 to 3.6 V and
-40 to 125 C. The op-amp's complementary input stage keeps its total
transconductance GmT flat over the whole common-mode range by gradual
tail-current switching. Replica pairs copy the n and p tail currents, the copies
are compared on two nodes, and a 3:1 mirror raises the tail of the surviving
pair from IB towards 4 IB while the other pair turns off. With both pairs in
strong inversion and matched β, GmT = 2√(β IB) holds in all three regions.

A two-bit static test-mode code turns the amplifier into a unity-gain buffer and
routes a copy of one tail current to the analog pin ATEST, so a production
tester can check each pair and the 4:1 tail ratio.

Every device is sg13_hv MOS, rppd or cap_cmim. Bias comes from a 10 uA reference
current at IBIAS.

The tail unit IB is 14 uA. Each tail, replica-tail, comparison and copy unit is
1.4 times the width of the reference's diode on the same bias line. A 10 uA
unit could not give both pairs 0.2 V of overdrive at IB/2, which the square law
of the switching needs, and still hold GmT = (gm/ID) IB near 100 uS for the
bandwidth and the offset. ATEST therefore carries 4 IB = 56 uA in a single-pair
state and IB = 14 uA in the both-on readout.

Features:

- fixed gain of 10 V/V, untrimmed
- sense inputs from VSS to VDD, with GmT held flat by tail-current switching
- stable in normal mode and in the test buffer with a 20 pF load, which the
  test buffer needs: with no load capacitance it oscillates
- test states for the n pair alone, the p pair alone and both pairs, with the
  tail current at ATEST
- input stage drawn in Magic with common-centroid pairs and replicas
- chopped mode for a residual offset in the tens of microvolts with REF at the
  sense level, with the chopping frequency at CLK/2 and each phase one whole
  CLK period

Block diagram
-------------

::

   INP --R3--+-- sig --+                 +-------------+   +-----------+   +------------+
   REF --R4--+         |                 | input_stage |   | summing   |   | output     |
                  +----v-----+  ip, im   | n, p pairs  |-->| stage     |-->| stage      |--+-- OUT
   INN --R1--+--->|chopper_in|---------->| replicas    |   | folded    |   | class AB,  |  |
   OUT --R2--+tap |          |<-- OUT    | 3:1 switch  |   | cascode,  |   | Miller C   |  |
                  +----^-----+           +------^------+   | demodul.  |   +------------+  |
                       | PH1 PH2                |          +-----^-----+         ^         |
   CHOP, CLK ---->[chop_clock]------------------|----------------+ PH1 PH1B      |         |
   TM1 TM0 ------>[test_mux]--- tail disables, NORMAL ---+---------------------------------+
   ATEST <------->[        ]
   IBIAS -----> bias: tail, cascode and class-AB bias lines to every block

R1 and R3 are 2 units of 10 kOhm, R2 and R4 are 20 units, each unit its own
rppd instance. chopper_in connects sig, the tap of R3 and R4, to one op-amp
input, and the tap of R1 and R2 to the other in normal mode, or OUT in a test
state, so the op-amp buffers sig = (10 INP + REF)/11 there. With CHOP low the
connection is straight (sig to ip); with CHOP high it alternates every CLK
period, and the demodulators in the summing stage swap its two paths with it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 2.7 to 3.6 V
   * - INP, INN
     - input
     - sense inputs, VSS to VDD
   * - REF
     - input
     - output reference, driven from a low impedance
   * - OUT
     - output
     - REF + 10 (INP - INN), 20 pF load, which the test buffer needs: with no
       load capacitance it oscillates
   * - IBIAS
     - input
     - 10 uA reference current, sunk to VSS by a diode-connected nMOS
   * - TM1, TM0
     - input
     - static test-mode code at VDD levels, pulled down inside, so open pins
       give normal mode
   * - ATEST
     - analog
     - copy of a tail current in a test state, open in normal mode
   * - CHOP
     - input
     - static chopper enable at VDD levels, pulled down inside (about 2 uA
       when driven high), so an open pin gives the unchopped amplifier
   * - CLK
     - input
     - chopper clock, 200 to 500 kHz at VDD levels, any duty; pulled down
       inside; the chopping frequency is CLK/2

A source impedance Rs at INP or INN adds a gain error of about -Rs/20 kOhm,
because it adds to the 20 kOhm of R1 or R3.

Operating conditions
--------------------

The amplifier is specified at the five corners below. Each corner sets the MOS
process, the supply, the temperature and the corners of the rppd resistors and
cap_cmim capacitors.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - temperature (C)
     - rppd
     - cap_cmim
   * - typical
     - tt
     - 3.3
     - 27
     - typical
     - typical
   * - slow_cold
     - ss
     - 2.7
     - -40
     - wcs
     - wcs
   * - slow_hot
     - ss
     - 2.7
     - 125
     - wcs
     - wcs
   * - fast_cold
     - ff
     - 3.6
     - -40
     - bcs
     - bcs
   * - fast_hot
     - ff
     - 3.6
     - 125
     - bcs
     - bcs

Electrical characteristics
--------------------------

The tables and figures of this datasheet were made by ``make datasheet`` (doc/datasheet.py) from the signoff run in build/signoff/span and build/signoff/input_stage, at commit 9facb32, finished 2026-12-26 21:45 UTC, with the verdict SIGNOFF PASS for span and SIGNOFF PASS for input_stage.

The limits are those of the specification. The column "netlist" names the
netlist that each figure was simulated on:

- extracted core: the input stage as extracted from its layout by Magic (devices
  with their junction areas, and wire capacitance with no wire resistance), with
  the other seven blocks as schematic netlists with junction areas and estimated
  wire loads
- model against extracted core: the Verilog-A model, compared point by point
  with the transistors of the extracted core
- schematic of the blocks named: those blocks alone as schematic netlists, with
  junction areas and estimated wire loads, between devices of the testbench's
  own (the tm_levels testbench holds test_mux and gain_network with devices in
  place of the op-amp's inputs and tails, and has no input stage)
- RTL and routed logic: the test-mode decoder in SystemVerilog under Icarus,
  and after the stock OpenROAD flow
- not run: the run has no figure for the row

signoff labels every row of signoff/span.toml "met on the schematic", because
that configuration is of kind models and judges every block from its SPICE
netlist. Its note on the run names the seven blocks that had no layout:

signoff's note on that run reads: "test_mux, chopper_in, chop_clock, gain_network, bias and 2 more: simulated from the SPICE netlist, with no layout extracted".

The input stage is not among them. signoff/span.toml gives it its layout, so
every testbench of that configuration that contains the input stage simulated
it extracted, and the label "on the schematic" refers to the other blocks.
Where the specification sets a row on the schematic (gain error, mismatch
yield) or on transistors (test-pin ratio, supply current, whole-circuit rows),
the figure below is still that of the extracted core. The last row is the
drawn block alone, judged in its own configuration, signoff/input_stage.toml,
on the same netlists. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 8 14 18 16

   * - row
     - netlist
     - limit
     - unit
     - worst
     - at
     - signoff status
   * - GmT variation
     - extracted core
     - at most 30
     - %
     - 19.55
     - fast_cold
     - met on the schematic
   * - mismatch yield
     - extracted core
     - at least 0.9
     - share of samples
     - 1
     - slow_cold, mean of 40 samples
     - met on the schematic
   * - gain error
     - extracted core
     - at least -1, at most 1
     - %
     - -0.05973
     - fast_hot
     - met on the schematic
   * - phase margin, gain 10
     - extracted core
     - at least 55
     - deg
     - 65.77
     - fast_cold
     - met on the schematic
   * - phase margin, test buffer
     - extracted core
     - at least 55
     - deg
     - 57
     - fast_cold
     - met on the schematic
   * - gain-bandwidth
     - extracted core
     - at least 4
     - MHz
     - 4.112
     - slow_hot
     - met on the schematic
   * - test-pin tail ratio
     - extracted core
     - at least 3.6, at most 4.4
     - A/A
     - 3.851
     - fast_hot
     - met on the schematic
   * - supply current
     - extracted core
     - at most 600
     - uA
     - 511.3
     - typical
     - met on the schematic
   * - offset shift (stretch)
     - extracted core
     - at most 3
     - mV
     - 0.03592
     - typical
     - met on the schematic (stretch)
   * - CMRR under mismatch (stretch)
     - extracted core
     - at least 70
     - dB
     - 75.22
     - typical sample 9
     - met on the schematic (stretch)
   * - transient error at typical
     - extracted core
     - at most 1
     - %
     - 0.0515
     - typical
     - met on the schematic
   * - transient error
     - extracted core
     - at most 1
     - %
     - 0.05707
     - fast_hot
     - met on the schematic
   * - start-up time
     - extracted core
     - at most 20
     - us
     - 3.925
     - slow_hot
     - met on the schematic
   * - model against transistors
     - model against extracted core
     - at most 10
     - %
     - 6.377
     - slow_hot
     - met on the schematic
   * - decoder bench failures
     - RTL
     - at most 0
     - count
     - 0
     - typical
     - met
   * - unknown outputs after reset
     - RTL
     - at most 0
     - count
     - 0
     - typical
     - met
   * - decoder slack, slow
     - routed logic
     - at least 0
     - ns
     - 0.8137
     - typical
     - met
   * - decoder slack, fast
     - routed logic
     - at least 0
     - ns
     - 0.3124
     - typical
     - met
   * - decoder route violations
     - routed logic
     - at most 0
     - count
     - 0
     - typical
     - met
   * - function_chopped
     - extracted core
     - at most 1
     - %
     - 0.06606
     - fast_hot
     - met on the schematic
   * - startup_chopped
     - extracted core
     - at most 20
     - us
     - 7.006
     - slow_cold
     - met on the schematic
   * - test_mux level mismatches
     - schematic of chop_clock, chopper_in, gain_network and test_mux
     - at most 0
     - count
     - 0
     - typical
     - met on the schematic
   * - chop_clock_phase_ratio
     - schematic of chop_clock
     - at least 0.99, at most 1.01
     - ratio
     - 1.001
     - slow_hot
     - met on the schematic
   * - chop_clock_gap
     - schematic of chop_clock
     - at least 0.1
     - ns
     - 0.3304
     - fast_cold
     - met on the schematic
   * - chop_clock_powerup
     - schematic of chop_clock
     - at least 4, at most 4
     - count
     - 4
     - typical
     - met on the schematic
   * - chop_settle
     - extracted core
     - at most 20
     - uV
     - 4.795
     - typical sample 27
     - met on the schematic
   * - chop_offset_mid
     - extracted core
     - at least -100, at most 100
     - uV
     - -62.48
     - typical sample 20
     - met on the schematic
   * - chop_offset_n
     - extracted core
     - at least -100, at most 100
     - uV
     - -38.1
     - typical sample 37
     - met on the schematic
   * - chop_offset_p
     - extracted core
     - at least -100, at most 100
     - uV
     - -80.75
     - typical sample 20
     - met on the schematic
   * - test-pin tail ratio, p-only
     - extracted core
     - at least 3.6, at most 4.4
     - A/A
     - 3.78
     - fast_hot
     - met on the schematic
   * - ATEST current, n-only
     - extracted core
     - at least 50.4, at most 61.6
     - uA
     - 58.7
     - fast_cold
     - met on the schematic
   * - ATEST current, p-only
     - extracted core
     - at least 50.4, at most 61.6
     - uA
     - 57.51
     - fast_hot
     - met on the schematic
   * - ATEST current, both-on readout
     - extracted core
     - at least 12.6, at most 15.4
     - uA
     - 15.21
     - fast_hot
     - met on the schematic
   * - largest MOS gate voltage (stretch)
     - extracted core
     - at most 3.3
     - V
     - 3.6
     - fast_cold
     - missed on the schematic (stretch)
   * - largest MOS drain voltage (stretch)
     - extracted core
     - at most 3.3
     - V
     - 3.6
     - fast_cold
     - missed on the schematic (stretch)
   * - pair_overdrive
     - extracted core
     - at least 0.2
     - V
     - 0.2146
     - fast_cold
     - met on the schematic
   * - summing-stage saturation margin
     - extracted core
     - at least 0.05
     - V
     - 0.05169
     - fast_hot
     - met on the schematic
   * - input offset sigma, mid-rail (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.158
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset sigma, n-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.235
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset sigma, p-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.333
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset budget, one sigma (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.524
     - fast_hot
     - missed on the schematic (stretch)
   * - phase_margin_gain10_crossed
     - extracted core
     - at least 55
     - deg
     - 65.77
     - fast_cold
     - met on the schematic
   * - phase_margin_buffer_crossed
     - extracted core
     - at least 55
     - deg
     - 56.8
     - fast_cold
     - met on the schematic
   * - gbw_crossed
     - extracted core
     - at least 4
     - MHz
     - 4.115
     - slow_hot
     - met on the schematic
   * - phase margin, test buffer, fast at 2.7 V and -40 C
     - extracted core
     - at least 55
     - deg
     - 56.57
     - fast_cold vdd=2.7
     - met on the schematic
   * - phase margin, test buffer, crossed, fast at 2.7 V and -40 C
     - extracted core
     - at least 55
     - deg
     - 56.38
     - fast_cold vdd=2.7
     - met on the schematic
   * - phase margin, gain 10, fast at 2.7 V and -40 C
     - extracted core
     - at least 55
     - deg
     - 65.87
     - fast_cold vdd=2.7
     - met on the schematic
   * - GmT variation, input_stage alone
     - extracted core
     - at most 30
     - %
     - 19.55
     - fast_cold
     - met

The rows with a figure at each of the five corners:

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - GmT variation
     - %
     - 18.66
     - 18.26
     - 15.81
     - 19.55
     - 16.96
   * - gain error
     - %
     - -0.05154
     - -0.04769
     - -0.04947
     - -0.05621
     - -0.05973
   * - phase margin, gain 10
     - deg
     - 69.36
     - 68.06
     - 73.15
     - 65.77
     - 71.18
   * - phase margin, test buffer
     - deg
     - 60.79
     - 61.61
     - 63.61
     - 57
     - 58.95
   * - gain-bandwidth
     - MHz
     - 5.53
     - 5.517
     - 4.112
     - 7.107
     - 5.326
   * - test-pin tail ratio
     - A/A
     - 3.988
     - 3.986
     - 3.903
     - 4.006
     - 3.851
   * - transient error
     - %
     - 0.0515
     - 0.04712
     - 0.04764
     - 0.05618
     - 0.05707
   * - start-up time
     - us
     - 3.479
     - 3.611
     - 3.925
     - 3.171
     - 3.392
   * - model against transistors
     - %
     - 4.643
     - 4.623
     - 6.377
     - 4.063
     - 5.134
   * - function_chopped
     - %
     - 0.05427
     - 0.04747
     - 0.04916
     - 0.05853
     - 0.06606
   * - startup_chopped
     - us
     - 6.822
     - 7.006
     - 6.973
     - 6.738
     - 6.589
   * - test_mux level mismatches
     - count
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chop_clock_phase_ratio
     - ratio
     - 1
     - 1
     - 1.001
     - 1
     - 1
   * - chop_clock_gap
     - ns
     - 0.4743
     - 0.6028
     - 0.8119
     - 0.3304
     - 0.4691
   * - chop_clock_powerup
     - count
     - 4
     - 4
     - 4
     - 4
     - 4
   * - test-pin tail ratio, p-only
     - A/A
     - 3.914
     - 3.932
     - 3.859
     - 3.908
     - 3.78
   * - ATEST current, n-only
     - uA
     - 58.1
     - 57.14
     - 57.27
     - 58.7
     - 58.59
   * - ATEST current, p-only
     - uA
     - 57.02
     - 56.36
     - 56.62
     - 57.25
     - 57.51
   * - ATEST current, both-on readout
     - uA
     - 14.57
     - 14.34
     - 14.67
     - 14.65
     - 15.21
   * - largest MOS gate voltage
     - V
     - 3.3
     - 2.7
     - 2.7
     - 3.6
     - 3.6
   * - largest MOS drain voltage
     - V
     - 3.3
     - 2.7
     - 2.7
     - 3.6
     - 3.6
   * - pair_overdrive
     - V
     - 0.2418
     - 0.224
     - 0.285
     - 0.2146
     - 0.2744
   * - summing-stage saturation margin
     - V
     - 0.08861
     - 0.1104
     - 0.07319
     - 0.09418
     - 0.05169
   * - input offset budget, one sigma
     - mV
     - 1.355
     - 1.227
     - 1.453
     - 1.307
     - 1.524
   * - phase_margin_gain10_crossed
     - deg
     - 69.36
     - 68.07
     - 73.15
     - 65.77
     - 71.18
   * - phase_margin_buffer_crossed
     - deg
     - 60.71
     - 61.55
     - 63.54
     - 56.8
     - 58.76
   * - gbw_crossed
     - MHz
     - 5.535
     - 5.521
     - 4.115
     - 7.115
     - 5.331
   * - GmT variation, input_stage alone
     - %
     - 18.66
     - 18.26
     - 15.81
     - 19.55
     - 16.96

Typical characteristics
-----------------------

GmT is read at each step of the op-amp input common mode as the differential
current into the summing stage, over v(ip) - v(im), in the gain-10
configuration with OUT held at REF. Each tail rises from IB to about 4 IB as the
other pair turns off. The peaks near each hand-over are inherent to the
switching law, which peaks at 1.155 times the mid-rail GmT where the fading
replica carries IB/3.

.. figure:: figures/datasheet_gmt.png
   :width: 90%

   GmT and the two tail currents against the op-amp input common mode at the five corners, gmt bench, run of 2026-12-26 21:45 UTC at 9facb32.

The Verilog-A model, described in the document Behavioural model, takes
its parameters from block simulations at each corner and is compared with the
transistors at every point of the same sweep. Each pair device follows
beta/(1 + theta Vov), fitted to its drain current over the overdrive it
reaches from mid-rail to the 4 IB rails. The model runs highest against the
transistors at the ends of the transitions, where the fitted tail of the pair
that turns off stays above the transistors' tail.

.. figure:: figures/datasheet_model.png
   :width: 90%

   GmT of the Verilog-A model against the transistors (extracted input stage) at the five corners, with the error point by point against the specification's 10 %, model bench, run of 2026-12-26 21:45 UTC at 9facb32.

The loop gain T is taken by a Tian probe at the op-amp output with 20 pF, at
every 25 mV of the op-amp input common mode and finer around the dips of the
margin. The gain-10 loop is measured with OUT at REF. The test buffer is
measured in the both-on readout over the whole range and in the n-only and
p-only states inside their windows. Each plot shows the sweep of least margin at
the one of the five corners with the least margin. Fast transistors at 2.7 V
and -40 C leave the buffer a little less (the rows of that crossing in the
table above). The test buffer needs the 20 pF: with 1 fF on OUT the buffer in
the both-on readout at ip = 2.75 V oscillates at typical, at 141.96 MHz and
0.62 V peak to peak, and with 20 pF it settles (runs outside CI on the circuit
of 9facb32, doc/records/buffer-load.txt).

.. figure:: figures/datasheet_loop_gain10.png
   :width: 90%

   Loop gain T of the gain-10 configuration at fast_cold, of the five corners the one of least margin, at op-amp input common mode 2.750 V: 65.8 deg at 0.785 MHz, loop_gain10 bench, run of 2026-12-26 21:45 UTC at 9facb32.

.. figure:: figures/datasheet_loop_buffer.png
   :width: 90%

   Loop gain T of the test buffer at fast_cold, of the five corners the one of least margin, at op-amp input common mode 0.875 V: 57.0 deg at 6.85 MHz, loop_buffer bench, run of 2026-12-26 21:45 UTC at 9facb32.

The closed-loop gain against frequency comes from the loop_gain10 bench as
well. In the run that measures the open-loop gain, INN alone carries an AC
drive of 1 at 180 degrees, so INP - INN is 1 and OUT is the closed-loop gain,
while the common mode moves by half the drive. The probe carries no drive in
that run, so OUT equals the op-amp output, which the bench writes as vout. Each
curve is the sweep at input common mode VDD/2 with OUT at REF, and its legend
gives the -3 dB frequency.

.. figure:: figures/datasheet_closed_loop.png
   :width: 90%

   Closed-loop gain against frequency at the five corners, vout of the loop_gain10 bench, run of 2026-12-26 21:45 UTC at 9facb32. The -3 dB frequency ranges from 520 kHz to 1092 kHz.

The transient bench ramps the supply, REF and IBIAS together from zero in
100 ns, then applies ±50 mV sense steps at input common mode VDD/2, 0 and VDD,
10 us each, through 10 Ohm sources. The start-up time runs from VDD and REF at
90 % until OUT stays within 1 % of its final value.

.. figure:: figures/datasheet_step.png
   :width: 90%

   Power-up and sense steps at typical, and the falling 100 mV sense step at VDD/2 at the five corners, transient bench, run of 2026-12-26 21:45 UTC at 9facb32.

Input offset
------------

The input offset is (OUT - REF)/10 with INP = INN, swept over the input common
mode. The cmrr bench runs it on fixed-seed mismatch samples at typical and
prints the offset at the point nearest REF (vos_mid_mv) and its mean over the
n-only and p-only regions (vos_n_mv, vos_p_mv), where the other pair carries
less than 1 % of GmT. The one-sigma figures are the project's own stretch rows
offset_spread_mid, offset_spread_n and offset_spread_p. No trim is provided.

.. figure:: figures/datasheet_offset.png
   :width: 95%

   Input offset against input common mode, and vos_mid_mv, vos_n_mv and vos_p_mv of each sample, cmrr bench, 40 samples at typical, run of 2026-12-26 21:45 UTC at 9facb32.

.. list-table::
   :header-rows: 1

   * - region
     - mean (mV)
     - one sigma (mV)
     - largest (mV)
   * - mid-rail
     - 0.413
     - 1.16
     - -2.53
   * - n-only
     - 0.319
     - 1.23
     - 2.62
   * - p-only
     - 0.417
     - 1.33
     - -2.8

The offset_budget bench splits the input offset at mid-rail into the mismatch
of each device, at the operating point of the gmt bench (gain-10
configuration, both inputs and REF at VDD/2, so the op-amp input is at
mid-rail and OUT at REF). A copy of the netlist gets a voltage source in
series with the gate of every MOS device, a current source across its drain
and source, and a voltage source in series with every rppd resistor or
resistor string. With every net held at the operating point by the pins, each
source in turn gets an AC magnitude of one at 1 Hz, and the change of
(OUT - REF)/10 is the sensitivity of the input offset to a shift of that
device's threshold. The current source, scaled by the drain current, gives
the sensitivity to a relative change of the current factor, and the series
source, scaled by the resistor's voltage, the sensitivity to a relative change
of resistance. Parallel fingers of a device count as one device.

The one-sigma mismatch of each device comes from the kit's mismatch models:
the threshold, the current factor and the drawn width and length of each hv
MOS instance, and the sheet resistance, width and length of each rppd, scaled
with the device's size as the models scale them. Each device's contribution is
the root sum of squares of its terms, and the total is the root sum of squares
over every device, because each device draws its mismatch alone.

A unit step on the gate of one main pair device moves v(ip) - v(im) by that
device's share of GmT (its gm over half the sum of the gm of the four main
pair devices), and the bench stops if any of the four is more than 5 % off.
The input offset moves by 1.1 times as much, because the op-amp's offset
reaches OUT with the non-inverting gain 1 + R2/R1 = 11 and is read over the
nominal gain of 10. The gain network carries no current at this operating
point, so its mismatch adds nothing to the offset there and sets the CMRR
instead. The budget is linear about the nominal operating point, and a sigma
over 40 samples has a standard error of about 11 %.

Budget at typical, 3.3 V, 27 C, offset_budget bench, run of 2026-12-26 21:45 UTC at 9facb32:

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 14 16 12

   * - group
     - devices
     - area of each (um2)
     - dVos/dVt of each (mV/mV)
     - dVos/dβ or dVos/dR of each (mV/%)
     - one sigma (mV)
   * - n input pair
     - x50 x60; x61 x63
     - 120
     - 0.544
     - 0.865
     - 0.496
   * - p input pair
     - x23 x42; x25 x65
     - 104
     - 0.556
     - 0.840
     - 0.356
   * - top sources M1, M2
     - xm1; xm2
     - 7168
     - 3.194
     - 3.540 / 3.541
     - 0.306
   * - bottom mirror M9, M10
     - xm9; xm10
     - 627
     - 2.732
     - 1.886
     - 1.139
   * - top cascodes M3, M4
     - xm3; xm4
     - 128
     - 0.004
     - 0.003
     - 0.003
   * - bottom cascodes M7, M8
     - xm7; xm8
     - 1250
     - 0.022
     - 0.012
     - 0.006
   * - summing stage R3, R4
     - xr3; xr4
     - 3306
     - 
     - 3.190 / 3.191
     - 0.119
   * - summing stage R1, R2
     - xr1; xr2
     - 2464
     - 
     - 5.242
     - 0.227
   * - summing stage R5, R6
     - xr5; xr6
     - 190
     - 
     - 0.433
     - 0.080
   * - gain network R1 to R4
     - 4 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - n replica pair
     - x21 x112; x91 x93
     - 120
     - 0.000
     - 0.000
     - 0.000
   * - p replica pair
     - x41 x46; x77 x116
     - 104
     - 0.000
     - 0.000
     - 0.000
   * - tails and switching control
     - 26 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - floating source M5, M6
     - 2 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - output stage
     - 4 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - bias
     - 27 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - test_mux
     - 54 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - demodulators M12 to M19 and their drive
     - 12 devices, lumped
     - 
     - 
     - 
     - 0.002
   * - input chopper and chop_clock
     - 83 devices, lumped
     - 
     - 
     - 
     - 0.000
   * - total, root sum of squares
     - 
     - 
     - 
     - 
     - 1.355

The budget total beside the one-sigma spread of the cmrr bench's mismatch samples in the same run:

.. list-table::
   :header-rows: 1

   * - one sigma at typical
     - mV
   * - budget total, mid-rail (offset_budget)
     - 1.355
   * - mid-rail (offset_spread_mid)
     - 1.16
   * - n-only (offset_spread_n)
     - 1.23
   * - p-only (offset_spread_p)
     - 1.33

The budget by group at every corner:

.. list-table::
   :header-rows: 1

   * - group, one sigma (mV)
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - n input pair
     - 0.496
     - 0.477
     - 0.499
     - 0.487
     - 0.510
   * - p input pair
     - 0.356
     - 0.367
     - 0.361
     - 0.359
     - 0.352
   * - top sources M1, M2
     - 0.306
     - 0.273
     - 0.344
     - 0.288
     - 0.353
   * - bottom mirror M9, M10
     - 1.139
     - 1.001
     - 1.228
     - 1.098
     - 1.317
   * - top cascodes M3, M4
     - 0.003
     - 0.002
     - 0.004
     - 0.002
     - 0.006
   * - bottom cascodes M7, M8
     - 0.006
     - 0.006
     - 0.007
     - 0.007
     - 0.010
   * - summing stage R3, R4
     - 0.119
     - 0.120
     - 0.140
     - 0.104
     - 0.119
   * - summing stage R1, R2
     - 0.227
     - 0.217
     - 0.275
     - 0.195
     - 0.242
   * - summing stage R5, R6
     - 0.080
     - 0.076
     - 0.097
     - 0.069
     - 0.086
   * - gain network R1 to R4
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - n replica pair
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - p replica pair
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - tails and switching control
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - floating source M5, M6
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - output stage
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - bias
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.001
   * - test_mux
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - demodulators M12 to M19 and their drive
     - 0.002
     - 0.001
     - 0.003
     - 0.001
     - 0.003
   * - input chopper and chop_clock
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - total
     - 1.355
     - 1.227
     - 1.453
     - 1.307
     - 1.524

Chopped mode
------------

With CHOP high the amplifier chops its input stage. chopper_in exchanges the
op-amp inputs at every phase edge, and two demodulators in the summing stage
exchange its paths with them: one between the n-pair drains with the top
sources and the top cascodes, one between the p-pair drains with the bottom
mirror and the bottom cascodes. The offset of the pairs, the top sources and
the bottom mirror, most of the unchopped offset, is therefore modulated to the
chopping frequency, while the Miller capacitors see only demodulated signal
and the loop keeps its sign in both phases. The floating source and the output
stage follow the demodulators and are divided by the summing stage's gain.

chop_clock divides CLK by two in a master-slave toggle flip-flop, and two
cross-coupled NOR gates make the phases PH1 (straight) and PH2 (crossed) with
a gap between them. Each phase lasts exactly one CLK period whatever the duty
of CLK, so both phases weigh alike in the average. CHOP low forces the
straight phase at once, with CLK running or stopped, and a supply detector
holds the straight phase until VDD exceeds about two pMOS thresholds, so the
amplifier always starts straight. Test states do not depend on CHOP.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - value
   * - CLK frequency
     - 200 to 500 kHz, any duty, VDD levels
   * - chopping frequency
     - CLK/2, 100 to 250 kHz
   * - CHOP
     - static; low gives the unchopped amplifier
   * - phase after power-up
     - straight, for supply ramps from 100 ns to 1 ms with CLK stopped high
       or low

Below the closed-loop bandwidth the modulated offset appears at OUT as a
square wave of about 20 times the unchopped offset, peak to peak, with a
glitch at each phase edge. The sensor chip's decimation filter must
therefore average OUT over whole chopping periods (two CLK periods), and the
offset below is specified so. The residual comes from the phase edges: each
edge leaves a dip at OUT of about 0.3 us with the same sign in both
directions, so its area does not cancel and grows with the chopping
frequency, and the bottom cascodes, which follow the demodulator, add a part
that is not modulated.

The input chopper's gates hardly enter. With the six gates at a quarter of
their width the averaged offset at typical moved by 0.7 uV (-62.3 to
-63.0 uV, single runs at f01159e), so the charge that an edge leaves on ip
and im differs by far less than the 4 fC that would give 36 uV at 250 kHz
through the 18 kOhm that drives each input. The gates keep the width of the
feedback select they replaced, which sets the buffer loop's margin.

The chop bench holds INP, INN and REF at one level. The gain network lies
outside the chopper, so its mismatch still adds the common-mode error of the
unchopped amplifier, in proportion to REF minus the sense level. With the sense
pins at 0 V and REF at VDD/2 the averaged error of some samples is beyond
100 uV: 13 of the 40 samples at typical, in a run outside CI at 459455b with
the chop bench's sources changed so (doc/records/chop-ref-level.txt).

.. figure:: figures/datasheet_chop.png
   :width: 75%

   Period-averaged input offset of each mismatch sample in the three regions, with the rows' limits dashed, chop bench, run of 2026-12-26 21:45 UTC at 9facb32.

.. list-table::
   :header-rows: 1

   * - region
     - mean (uV)
     - one sigma (uV)
     - largest (uV)
     - within +/-100 uV
   * - mid-rail
     - -12.1
     - 20.9
     - -62.5
     - 40 of 40
   * - n-only
     - -9.69
     - 15.4
     - -38.1
     - 40 of 40
   * - p-only
     - -27.4
     - 23
     - -80.7
     - 40 of 40
   * - ripple at OUT, largest region (mV)
     - 51.3
     - 11.6
     - 76.5
     -

The rows judge the mismatch samples at typical. Without mismatch the same
transient, run by the model bench of the same CI run at each corner, gives
-16.6, +0.9, -7.1, +26.9 and -46.5 uV at mid-rail, -14.9, +1.9, -2.4, +28.4
and -80.2 uV n-only and -31.0, -13.1, -30.0, +6.9 and -59.5 uV p-only at
typical, slow_cold, slow_hot, fast_cold and fast_hot (doc/model.rst, Chopped
mode).

The residual against the clock frequency, without mismatch at typical, from
a run outside CI at daada67 (doc/records/chop-clock-frequency.txt): the part
that the edges leave grows with the chopping frequency, the part of the
bottom cascodes does not, and the ripple, here the glitch at each edge, does
not depend on it.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - CLK (kHz)
     - chopping (kHz)
     - mid-rail (uV)
     - n-only (uV)
     - p-only (uV)
     - ripple at OUT (mV)
   * - 200
     - 100
     - -8.8
     - -1.9
     - -26.9
     - 27.2
   * - 300
     - 150
     - -11.4
     - -6.2
     - -28.2
     - 27.2
   * - 400
     - 200
     - -14.1
     - -10.6
     - -29.6
     - 27.2
   * - 500
     - 250
     - -16.6
     - -14.9
     - -31.0
     - 27.2

With mismatch the ripple also carries the modulated offset, and the table
above gives its spread over the samples.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figures are an estimate from .noise of the unchopped
circuit. The amplifier is in its gain-10 configuration at typical, with both
inputs and REF at VDD/2 through 10 Ohm and 20 pF on OUT, and the output noise
is referred to the input by the gain of the same run (noise bench, run outside
CI at daada67, doc/records/noise-typical.txt).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure at typical, unchopped
     - value
   * - input noise density at 10 Hz
     - 1.39 uV/sqrt(Hz)
   * - input noise density at 1 kHz
     - 142 nV/sqrt(Hz)
   * - white floor, 100 to 200 kHz
     - 63.3 nV/sqrt(Hz)
   * - flicker corner, fit of S_white + K/f^a, 10 Hz to 200 kHz
     - 3.9 kHz (a = 1.03)
   * - integrated input noise, 10 Hz to 100 kHz
     - 23.3 uV rms

At 1 kHz the summing stage gives 71 % of the noise power, the input pairs 25 %
and the gain network 3.6 %. In the chopped mode the input chopper and the
demodulators, which follow the top sources and the bottom mirror, move the
flicker noise of the pairs and of those devices to the chopping frequency and
its odd harmonics. At 100 to 250 kHz, 25 to 63 times the flicker corner, the
density there is the white floor. The devices outside the choppers give
28 nV/sqrt(Hz) at 10 Hz, white and flicker noise together, below the white
floor, so the chopped mode's 1/f corner lies below 10 Hz, and above it the
input noise density is about the white floor. The square-wave demodulation
folds the noise at the odd harmonics into the baseband and raises the white
floor by at most about 11 % (pi^2/8 in power), to about 70 nV/sqrt(Hz). The
estimate leaves out the noise of the chopper switches themselves.

Test modes
----------

TM1 and TM0 are static. In each test state the op-amp becomes a unity-gain
buffer of ip, and a copy of the total tail current of the selected pair passes
through transmission gates to ATEST, which the tester holds at a fixed voltage
near VDD/2. A disabled tail has its gate pulled to its rail, together with its
replica, so the switching control itself raises the other tail to 4 IB. The
ratio of the n-only current to the both-on current is 4 by design.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 40

   * - TM1 TM0
     - state
     - amplifier
     - ATEST
   * - 0 0
     - normal
     - gain 10
     - open
   * - 0 1
     - n-only
     - unity buffer of ip, p tail off, n tail at 4 IB
     - copy of the n tail
   * - 1 0
     - p-only
     - unity buffer of ip, n tail off, p tail at 4 IB
     - copy of the p tail
   * - 1 1
     - both-on readout
     - unity buffer of ip
     - copy of the n tail

Each state needs its own input level, because at 2.7 V, slow and cold no single
level keeps both tails saturated in the both-on state and the surviving tail
saturated at 4 IB in a single-pair state. The both-on readout is taken at the
centre of the overlap (where the two tails are equal), the n-only state at
ip = 0.75 VDD and the p-only state at ip = 0.25 VDD, which the tester sets
through INP and REF. The copy at ATEST takes its gates from the tail bias and
the comparison diode, so it reads the switching control and not a starved tail,
and the testpin bench reads the main tail's own current beside it. A negative
current flows into ATEST (the n copy sinks it), a positive one flows out. In
normal mode ATEST is open and the testpin bench does not read it.

.. figure:: figures/datasheet_atest.png
   :width: 85%

   ATEST current and the main tail current in each test state at the five corners, testpin bench, run of 2026-12-26 21:45 UTC at 9facb32.

.. list-table::
   :header-rows: 1

   * - state (TM1 TM0)
     - uA
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - both-on readout (1 1)
     - ATEST
     - -14.57
     - -14.34
     - -14.67
     - -14.65
     - -15.21
   * - 
     - main tail
     - 14.3
     - 14.03
     - 14.39
     - 14.37
     - 14.93
   * - 
     - ip (V)
     - 1.42
     - 1.385
     - 1.345
     - 1.427
     - 1.259
   * - n-only (0 1)
     - ATEST
     - -58.1
     - -57.14
     - -57.27
     - -58.7
     - -58.59
   * - 
     - main tail
     - 57.72
     - 56.51
     - 56.75
     - 58.37
     - 58.33
   * - 
     - ip (V)
     - 2.475
     - 2.025
     - 2.025
     - 2.7
     - 2.7
   * - p-only (1 0)
     - ATEST
     - 57.02
     - 56.36
     - 56.62
     - 57.25
     - 57.51
   * - 
     - main tail
     - 56.96
     - 56.25
     - 56.5
     - 57.22
     - 57.48
   * - 
     - ip (V)
     - 0.825
     - 0.675
     - 0.675
     - 0.9
     - 0.9001

Layout
------

.. figure:: figures/input_stage_layout.png
   :width: 80%

   The drawn input stage, made by ``make layout-figure`` from the GDS that
   layout/input_stage.tcl draws. It is not made by ``make datasheet``.

The input stage is drawn by one Magic Tcl script with the kit's device
generators. Each main pair is one diffusion in ABBA order with its replica split
on both sides in the same row, so main pair and replica share a centroid. Each
tail fills two rows with its replica tail, its comparison diode, its three 3:1
units and its test-pin copies, one finger of every unit in each row, and the
upper row is the lower one turned about the centre, so every reference shares
its centroid with its copies. The comparison mirrors are three diffusions each,
the diode in the middle and its two copies split about it. The script prints
each reference's centroid offset against its copies and stops above 0.05 um.
The p pair and its replica share one n-well, and every device has a tap ring.
The other seven blocks have no layout yet. The input_stage configuration
measured the block as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input_stage run
     - result
   * - area
     - 19,229 um2
   * - extracted wiring capacitance
     - 1,455 fF
   * - DRC
     - pass: no violation
   * - LVS
     - pass: 42 devices and 16 ports match
   * - extraction
     - pass: 1455 fF and 0 resistors of wiring in build/signoff/input_stage/netlists/input_stage.spice
   * - verdict
     - SIGNOFF PASS

Gate voltage and the hv rating
------------------------------

The SG13G2 Process Specification gives, in sections 2.4 (HV-NMOS) and 2.5
(HV-PMOS), "VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,6 µm" for the n device and
the same for LG ≥ 0,5 µm for the p device. It states no maximum drain-source
voltage, only a breakdown of at least 5.3 V with the gate and body at the
source, and section 1 names the thick oxide as one for a 3.3 V supply. The
project's stretch rows gate_voltage and drain_voltage hold the largest gate
voltage and drain voltage of any MOS device to 3.3 V. Every device whose gate can reach a rail (the decoder, the
transmission gates, the tail disables and the output devices) uses at least
those lengths, and so does every other MOS device, as the lengths under the
table show. At a supply of 3.6 V those gates still see the full supply,
0.3 V above the rating. A gate-drive limiter was considered and not used,
because it would open a gap in the rail-to-rail transmission gate at 2.7 V.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - testpin max_vgs_v (V)
     - transient max_vgs_v (V)
     - testpin max_gate_v (V)
     - testpin max_drain_v (V)
   * - fast_cold
     - 3.6
     - 3.5997
     - 3.6
     - 3.5997
     - 3.5997
   * - fast_hot
     - 3.6
     - 3.5997
     - 3.6
     - 3.5997
     - 3.5997

The shortest devices in the cells of that run's testpin bench at fast_cold have L = 0.45 um (sg13_hv_nmos) and 0.4 um (sg13_hv_pmos).

max_vgs_v is the largest of VDD, VDD - v(GP) and v(GN), the gate drives of the
output devices, in the operating points of the test states (testpin) and over
the whole transient in normal mode (transient). It shows that no output gate is
driven beyond the supply, and it reads the supply itself. It is not a search
over every device. max_gate_v is the largest gate-to-source or gate-to-drain
voltage and max_drain_v the largest drain-to-source voltage over every MOS
device in the operating points of the test states and normal mode. Where the
table says that the run did not print them, no figure covers every device in
that run. In the run named above, no device saw more than the supply
between any two of its terminals in those operating points. A change of test code while powered lifted the unselected copy node
ITP by at most 18 mV above VDD at fast_cold (doc/records/mode-steps-fast_cold.txt),
a run outside CI on schematic netlists.

Between 3.3 and 3.6 V, therefore, the hv devices whose gates reach a rail run
outside the kit's rating by up to 0.3 V, and the rows gate_voltage and
drain_voltage are unmet at the two 3.6 V corners. They are stretch rows, which
signoff prints as notes and which gate nothing, so signoff/pending cannot hold
them. The kit gives no lifetime
figure for that stress, and none was simulated here. A product that must keep
every device inside its rating should run estuary-span at 3.3 V or below, where
those gates see at most the rated voltage.

The rppd resistors have their bodies on a rail. Neither the Process
Specification (section 2.8, Rppd) nor the SG13G2 Layout Rules (section 6.3,
Rppd) give a limit for the voltage between an rppd and its body, and the kit's
model sets none. The model's warnings that V(i1,c) exceeds its vmax appear only
while ngspice iterates towards an operating point, never at a solved one, and
moving the bodies of three of those resistors to VDD in a trial removed the
warnings and left the testpin operating points unchanged. The bodies were
therefore not moved. The testpin bench prints max_resistor_body_v, the largest
voltage between an rppd end and its body, which is VDD at the solved points.

Open items
----------

signoff/pending lists what is not met. Each row below gives its reason, and
whether the run above had it open. Rows that the run had open but the list no
longer holds were taken off the list after that run, and their figures will
appear in the next run.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - item
     - reason
     - state in the run
   * - ``ci:cpu_minutes``
     - make test took 185.8 CPU minutes at 9facb32, 156.4 at 5866be6 (a fresh clone in /tmp, machine otherwise idle) and 214.9 at 35dc21f (same circuit and figures) against 150; the chopped mode doubled every bench's time and added the chop bench, its fault, the crossed loops and transient_chopped (doc/failures.rst, CPU time of make test after the chopped mode)
     - not in this run
   * - ``ci:wall_minutes``
     - make test took 33.4 minutes on 8 cores at 9facb32, 27.9 at 5866be6 on an otherwise idle machine and 39.3 at 35dc21f with nothing else running but a text scan of a few seconds, against 30; runs of one circuit on this machine differ by up to 41 %, and the time that the chopped mode added leaves no margin
     - not in this run
   * - ``chop:sample_seconds``
     - a chop sample took 21 to 38 s, 27.3 s on average, in the CI run at 9facb32, 19 to 33 s, 24 s on average, at 5866be6 and 23 to 41 s, 32.1 s on average, at 35dc21f (times of the run folders), against 30 s a sample; most of it is the roughly 230 timepoints at each rising CLK edge
     - not in this run

Four points stand outside the specification's rows. The decoder's slack
comes from the flow's own parasitics at nominal RC, not from the resistor and
capacitor corners of the analog rows. The kit's minimal KLayout deck, run by
hand on the decoder's routed 95 um by 95 um die, reports 15 density and fill
errors (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate poly fill),
which are rules of a whole chip and are not counted in logic_route. At the
crossings of the fast MOS corner with the high resistor corner, run outside CI at dfc8366, before the chopped mode and not again
(doc/records/crossings.txt), the output-side bottom cascode M8 leaves
saturation at the p rail by about 40 mV, because the drops of R1, R2 and of the
cascode bias resistors grow with the sheet resistance while the output nMOS
fixes GN. Every row of the specification holds there, and the gain error is
-0.091 %. The offset budget is 1.2 to 1.5 mV over the corners, above the aim
of well under 1.5 mV and over it at fast_hot, because the bottom mirror can take
neither more gate area (buffer margin at fast_cold) nor more degeneration
(headroom at fast_hot). The 40-sample offset rows, which are the check, are met.
