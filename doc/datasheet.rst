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

Features:

- fixed gain of 10 V/V, untrimmed
- sense inputs from VSS to VDD, with GmT held flat by tail-current switching
- stable with 20 pF in normal mode and in the test buffer
- test states for the n pair alone, the p pair alone and both pairs, with the
  tail current at ATEST
- input stage drawn in Magic with common-centroid pairs and replicas

Block diagram
-------------

::

   INP --R3--+-- ip ----------------+
   REF --R4--+                      |
                                +---v---------+   +-----------+   +------------+
   INN --R1--+-- tap --+        | input_stage |   | summing   |   | output     |
   OUT --R2--+         |        | n, p pairs  |-->| stage     |-->| stage      |--+-- OUT
                   +---v----+   | replicas    |   | folded    |   | class AB,  |  |
   TM1 TM0 ------->|test_mux|-->| 3:1 switch  |   | cascode   |   | Miller C   |  |
   ATEST <-------->|        |   +-------------+   +-----------+   +------------+  |
                   +---^----+ im      ^                 ^               ^         |
                       +--------------|-----------------|---------------|---------+
   IBIAS -----> bias: tail, cascode and class-AB bias lines to every block

R1 and R3 are 2 units of 10 kOhm, R2 and R4 are 20 units, each unit its own
rppd instance. In normal mode test_mux connects the op-amp's inverting input im
to the tap of R1 and R2. In a test state it connects im to OUT, so the
op-amp buffers ip = (10 INP + REF)/11.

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
     - REF + 10 (INP - INN), 20 pF load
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

The tables and figures of this datasheet were made by ``make datasheet`` (doc/datasheet.py) from the signoff run in build/signoff/span and build/signoff/input_stage, at commit 44c6e36, finished 2026-12-26 01:31 UTC, with the verdict SIGNOFF OPEN for span and SIGNOFF PASS for input_stage.

The limits are those of the specification. The column "netlist" says what each
figure was simulated on:

- extracted core: the input stage as extracted from its layout by Magic
  (devices and wire capacitance, no wire resistance), with the other five blocks
  as schematic netlists with junction areas and estimated wire loads
- schematic: every block as its schematic netlist
- model against extracted core: the Verilog-A model, compared with the transistors (extracted input stage)
- RTL and routed logic: the test-mode decoder in SystemVerilog under Icarus,
  and after the stock OpenROAD flow
- not run: the run has no figure for the row

signoff labels every row of signoff/span.toml "met on the schematic", because
that configuration is of kind models and judges every block from its SPICE
netlist. Its note on the run names the five blocks that had no layout:

signoff's note on that run reads: "test_mux, gain_network, bias, summing_stage, output_stage: simulated from the SPICE netlist, with no layout extracted".

The input stage is not among them. signoff/span.toml gives it its layout, so
every bench of that configuration simulated the extracted input stage, and the
label "on the schematic" refers to the other five blocks. The specification
sets the gain error and the mismatch yield on the schematic and the test-pin
ratio, supply current and whole-circuit rows on transistors; these figures
include the extracted input stage as well. The last row is the drawn block
alone, judged in its own configuration, signoff/input_stage.toml. Stretch rows
are printed and gate nothing.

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
     - 19.56
     - typical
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
     - -0.08565
     - fast_hot
     - met on the schematic
   * - phase margin, gain 10
     - extracted core
     - at least 55
     - deg
     - 64.35
     - fast_cold
     - met on the schematic
   * - phase margin, test buffer
     - extracted core
     - at least 55
     - deg
     - 59.97
     - fast_hot
     - met on the schematic
   * - gain-bandwidth
     - extracted core
     - at least 4
     - MHz
     - 4.546
     - slow_hot
     - met on the schematic
   * - test-pin tail ratio
     - extracted core
     - at least 3.6, at most 4.4
     - A/A
     - 3.85
     - fast_hot
     - met on the schematic
   * - supply current
     - extracted core
     - at most 600
     - uA
     - 435.6
     - typical
     - met on the schematic
   * - offset shift (stretch)
     - extracted core
     - at most 3
     - mV
     - 0.1009
     - typical
     - met on the schematic (stretch)
   * - CMRR under mismatch (stretch)
     - extracted core
     - at least 70
     - dB
     - 75.32
     - typical sample 23
     - met on the schematic (stretch)
   * - transient error at typical
     - extracted core
     - at most 1
     - %
     - 0.054
     - typical
     - met on the schematic
   * - transient error
     - extracted core
     - at most 1
     - %
     - 0.08235
     - fast_hot
     - met on the schematic
   * - start-up time
     - extracted core
     - at most 20
     - us
     - 1.109
     - typical
     - met on the schematic
   * - model against transistors
     - model against extracted core
     - at most 10
     - %
     - 7.713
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
   * - test_mux level mismatches
     - schematic
     - at most 0
     - count
     - 0
     - typical
     - met on the schematic
   * - test-pin tail ratio, p-only
     - extracted core
     - at least 3.6, at most 4.4
     - A/A
     - 3.809
     - fast_hot
     - met on the schematic
   * - ATEST current, n-only
     - extracted core
     - at least 36, at most 44
     - uA
     - 41.62
     - fast_cold
     - met on the schematic
   * - ATEST current, p-only
     - extracted core
     - at least 36, at most 44
     - uA
     - 41.14
     - fast_hot
     - met on the schematic
   * - ATEST current, both-on readout
     - extracted core
     - at least 9, at most 11
     - uA
     - 10.8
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
     - 0.1219
     - fast_cold
     - missed on the schematic
   * - input offset sigma, mid-rail (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.337
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset sigma, n-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.587
     - typical, sigma of 40 samples
     - missed on the schematic (stretch)
   * - input offset sigma, p-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.208
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - GmT variation, input_stage alone
     - extracted core
     - at most 30
     - %
     - 19.56
     - typical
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
     - 19.56
     - 19.39
     - 18.27
     - 19.27
     - 19.41
   * - gain error
     - %
     - -0.05468
     - -0.05041
     - -0.0659
     - -0.05909
     - -0.08565
   * - phase margin, gain 10
     - deg
     - 67.75
     - 66.49
     - 71.66
     - 64.35
     - 69.66
   * - phase margin, test buffer
     - deg
     - 64.05
     - 64.91
     - 66.77
     - 60.35
     - 59.97
   * - gain-bandwidth
     - MHz
     - 6.141
     - 6.143
     - 4.546
     - 7.918
     - 5.822
   * - test-pin tail ratio
     - A/A
     - 3.991
     - 3.991
     - 3.906
     - 4.006
     - 3.85
   * - transient error
     - %
     - 0.054
     - 0.04887
     - 0.0559
     - 0.05882
     - 0.08235
   * - start-up time
     - us
     - 1.109
     - 1.058
     - 1.033
     - 0.9218
     - 1.061
   * - model against transistors
     - %
     - 6.949
     - 7.403
     - 7.713
     - 7.555
     - 6.082
   * - test_mux level mismatches
     - count
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test-pin tail ratio, p-only
     - A/A
     - 3.951
     - 3.975
     - 3.89
     - 3.948
     - 3.809
   * - ATEST current, n-only
     - uA
     - 41.23
     - 40.54
     - 40.67
     - 41.62
     - 41.59
   * - ATEST current, p-only
     - uA
     - 40.82
     - 40.38
     - 40.51
     - 41.02
     - 41.14
   * - ATEST current, both-on readout
     - uA
     - 10.33
     - 10.16
     - 10.41
     - 10.39
     - 10.8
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
     - 0.1314
     - 0.1283
     - 0.1452
     - 0.1219
     - 0.1398
   * - GmT variation, input_stage alone
     - %
     - 19.56
     - 19.39
     - 18.27
     - 19.27
     - 19.41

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

   GmT and the two tail currents against the op-amp input common mode at the five corners, gmt bench, run of 2026-12-26 01:31 UTC at 44c6e36.

The Verilog-A model, described in the document Behavioural model, takes
its parameters from block simulations at each corner and is compared with the
transistors at every point of the same sweep. The square law leaves the model
a few percent high at mid-rail, where each pair device carries IB/2 near
moderate inversion, and low on the 4 IB rails.

.. figure:: figures/datasheet_model.png
   :width: 90%

   GmT of the Verilog-A model against the transistors (extracted input stage) at the five corners, with the error point by point against the specification's 10 %, model bench, run of 2026-12-26 01:31 UTC at 44c6e36.

The loop gain T is taken by a Tian probe at the op-amp output with 20 pF, at
every 25 mV of the op-amp input common mode and finer around the dips of the
margin. The gain-10 loop is measured with OUT at REF. The test buffer is
measured in the both-on readout over the whole range and in the n-only and
p-only states inside their windows. Each plot shows the sweep of least margin at
the corner of least margin.

.. figure:: figures/datasheet_loop_gain10.png
   :width: 90%

   Loop gain T of the gain-10 configuration at fast_cold, the corner of the least margin, at op-amp input common mode 2.825 V: 64.4 deg at 0.876 MHz, loop_gain10 bench, run of 2026-12-26 01:31 UTC at 44c6e36.

.. figure:: figures/datasheet_loop_buffer.png
   :width: 90%

   Loop gain T of the test buffer at fast_hot, the corner of the least margin, at op-amp input common mode 2.525 V: 60.0 deg at 5.25 MHz, loop_buffer bench, run of 2026-12-26 01:31 UTC at 44c6e36.

The closed-loop gain against frequency comes from the loop_gain10 bench as
well. In the run that measures the open-loop gain, INN alone carries an AC
drive of 1 at 180 degrees, so INP - INN is 1 and OUT is the closed-loop gain,
while the common mode moves by half the drive. The probe carries no drive in
that run, so OUT equals the op-amp output, which the bench writes as vout. Each
curve is the sweep at input common mode VDD/2 with OUT at REF, and its legend
gives the -3 dB frequency.

.. figure:: figures/datasheet_closed_loop.png
   :width: 90%

   Closed-loop gain against frequency at the five corners, vout of the loop_gain10 bench, run of 2026-12-26 01:31 UTC at 44c6e36. The -3 dB frequency ranges from 606 kHz to 1236 kHz.

The transient bench ramps the supply, REF and IBIAS together from zero in
100 ns, then applies ±50 mV sense steps at input common mode VDD/2, 0 and VDD,
10 us each, through 10 Ohm sources.

.. figure:: figures/datasheet_step.png
   :width: 90%

   Power-up and sense steps at typical, and the falling 100 mV sense step at VDD/2 at the five corners, transient bench, run of 2026-12-26 01:31 UTC at 44c6e36.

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

   Input offset against input common mode, and vos_mid_mv, vos_n_mv and vos_p_mv of each sample, cmrr bench, 40 samples at typical, run of 2026-12-26 01:31 UTC at 44c6e36.

.. list-table::
   :header-rows: 1

   * - region
     - mean (mV)
     - one sigma (mV)
     - largest (mV)
   * - mid-rail
     - -0.216
     - 1.34
     - -3.47
   * - n-only
     - -0.0681
     - 1.59
     - -4.18
   * - p-only
     - -0.354
     - 1.21
     - -3.34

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

   ATEST current and the main tail current in each test state at the five corners, testpin bench, run of 2026-12-26 01:31 UTC at 44c6e36.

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
     - -10.33
     - -10.16
     - -10.41
     - -10.39
     - -10.8
   * - 
     - main tail
     - 10.22
     - 10.02
     - 10.3
     - 10.27
     - 10.67
   * - 
     - ip (V)
     - 1.76
     - 1.546
     - 1.423
     - 1.87
     - 1.449
   * - n-only (0 1)
     - ATEST
     - -41.23
     - -40.54
     - -40.67
     - -41.62
     - -41.59
   * - 
     - main tail
     - 41.05
     - 40.23
     - 40.45
     - 41.47
     - 41.49
   * - 
     - ip (V)
     - 2.475
     - 2.025
     - 2.025
     - 2.7
     - 2.7
   * - p-only (1 0)
     - ATEST
     - 40.82
     - 40.38
     - 40.51
     - 41.02
     - 41.14
   * - 
     - main tail
     - 40.8
     - 40.33
     - 40.47
     - 41.01
     - 41.14
   * - 
     - ip (V)
     - 0.825
     - 0.675
     - 0.675
     - 0.9
     - 0.9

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
The other five blocks have no layout yet. The input_stage configuration
measured the block as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input_stage run
     - result
   * - area
     - 15,033 um2
   * - extracted wiring capacitance
     - 1,230 fF
   * - DRC
     - pass: no violation
   * - LVS
     - pass: 42 devices and 16 ports match
   * - extraction
     - pass: 1230 fF and 0 resistors of wiring in build/signoff/input_stage/netlists/input_stage.spice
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
     - 3.5998
     - 3.6
     - 3.5998
     - 3.5998
   * - fast_hot
     - 3.6
     - 3.5998
     - 3.6
     - 3.5998
     - 3.5998

The shortest devices in the cells of that run's testpin bench at fast_cold have L = 0.6 um (sg13_hv_nmos) and 0.5 um (sg13_hv_pmos).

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
   * - ``span:spec:pair_overdrive``
     - p pair at 0.122 to 0.145 V overdrive at mid-rail over the five corners (n pair 0.179 to 0.208 V), against 0.2 V; the one resize tried so far lifts it to 0.214 V but raises the offset spread to 1.82 to 1.98 mV and model agreement to 12.6 % (design failures, Pair overdrive at mid-rail)
     - open in this run

Three points stand outside the specification's rows. The decoder's slack
comes from the flow's own parasitics at nominal RC, not from the resistor and
capacitor corners of the analog rows. The kit's minimal KLayout deck, run by
hand on the decoder's routed 95 um by 95 um die, reports 15 density and fill
errors (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate poly fill),
which are rules of a whole chip and are not counted in logic_route. The
stretch row offset_spread_n was missed at 1.59 mV in the run above, where the
same seeds gave 1.48 mV on the earlier layout of the input stage, whose
extracted netlist ordered the devices otherwise; its margin was thin before
and is a sampling figure of 40 samples.
