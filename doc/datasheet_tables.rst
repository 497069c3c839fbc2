.. Made by make datasheet (doc/datasheet.py) from the last signoff run. Edits are lost at the next run.

.. begin source

This part was made by ``make datasheet`` (doc/datasheet.py) from the signoff run in build/signoff/span and build/signoff/input_stage, at commit 3f9d5c4, finished 2026-12-25 20:15 UTC, with the verdict SIGNOFF PASS for span and SIGNOFF PASS for input_stage.

.. end source

.. begin corners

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

.. end corners

.. begin netlist

signoff's note on that run reads: "test_mux, gain_network, bias, summing_stage, output_stage: simulated from the SPICE netlist, with no layout extracted".

.. end netlist

.. begin spec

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
     - 19.57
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
     - 64.34
     - fast_cold
     - met on the schematic
   * - phase margin, test buffer
     - extracted core
     - at least 55
     - deg
     - 59.86
     - fast_hot
     - met on the schematic
   * - gain-bandwidth
     - extracted core
     - at least 4
     - MHz
     - 4.54
     - slow_hot
     - met on the schematic
   * - test-pin tail ratio
     - extracted core
     - at least 3.6, at most 4.4
     - A/A
     - 3.854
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
     - 0.1008
     - typical
     - met on the schematic (stretch)
   * - CMRR under mismatch (stretch)
     - extracted core
     - at least 70
     - dB
     - 76.03
     - typical sample 27
     - met on the schematic (stretch)
   * - transient error at typical
     - extracted core
     - at most 1
     - %
     - 0.05401
     - typical
     - met on the schematic
   * - transient error
     - extracted core
     - at most 1
     - %
     - 0.08234
     - fast_hot
     - met on the schematic
   * - start-up time
     - extracted core
     - at most 20
     - us
     - 0.5583
     - slow_hot
     - met on the schematic
   * - model against transistors
     - model against extracted core
     - at most 10
     - %
     - 7.714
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
   * - input offset sigma, mid-rail (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.455
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset sigma, n-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.479
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - input offset sigma, p-only (stretch)
     - extracted core
     - at most 1.5
     - mV
     - 1.453
     - typical, sigma of 40 samples
     - met on the schematic (stretch)
   * - GmT variation, input_stage alone
     - extracted core
     - at most 30
     - %
     - 19.57
     - typical
     - met

.. end spec

.. begin per-corner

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
     - 19.57
     - 19.39
     - 18.3
     - 19.27
     - 19.45
   * - gain error
     - %
     - -0.05468
     - -0.05041
     - -0.0659
     - -0.05909
     - -0.08565
   * - phase margin, gain 10
     - deg
     - 67.74
     - 66.48
     - 71.65
     - 64.34
     - 69.66
   * - phase margin, test buffer
     - deg
     - 63.94
     - 64.74
     - 66.7
     - 60.2
     - 59.86
   * - gain-bandwidth
     - MHz
     - 6.129
     - 6.136
     - 4.54
     - 7.901
     - 5.816
   * - test-pin tail ratio
     - A/A
     - 3.992
     - 3.991
     - 3.908
     - 4.007
     - 3.854
   * - transient error
     - %
     - 0.05401
     - 0.04888
     - 0.05591
     - 0.05883
     - 0.08234
   * - start-up time
     - us
     - 0.4849
     - 0.4872
     - 0.5583
     - 0.4713
     - 0.487
   * - model against transistors
     - %
     - 6.955
     - 7.405
     - 7.714
     - 7.564
     - 6.1
   * - test_mux level mismatches
     - count
     - 0
     - 0
     - 0
     - 0
     - 0
   * - GmT variation, input_stage alone
     - %
     - 19.57
     - 19.39
     - 18.3
     - 19.27
     - 19.45

.. end per-corner

.. begin gmt

.. figure:: figures/datasheet_gmt.png
   :width: 90%

   GmT and the two tail currents against the op-amp input common mode at the five corners, gmt bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. end gmt

.. begin model

.. figure:: figures/datasheet_model.png
   :width: 90%

   GmT of the Verilog-A model against the transistors (extracted input stage) at the five corners, with the error point by point against the specification's 10 %, model bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. end model

.. begin loop

.. figure:: figures/datasheet_loop_gain10.png
   :width: 90%

   Loop gain T of the gain-10 configuration at fast_cold, the corner of the least margin, at op-amp input common mode 2.825 V: 64.3 deg at 0.876 MHz, loop_gain10 bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. figure:: figures/datasheet_loop_buffer.png
   :width: 90%

   Loop gain T of the test buffer at fast_hot, the corner of the least margin, at op-amp input common mode 2.525 V: 59.9 deg at 5.26 MHz, loop_buffer bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. end loop

.. begin step

.. figure:: figures/datasheet_step.png
   :width: 90%

   Power-up and sense steps at typical, and the falling 100 mV sense step at VDD/2 at the five corners, transient bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. end step

.. begin offset

.. figure:: figures/datasheet_offset.png
   :width: 95%

   Input offset against input common mode, and vos_mid_mv, vos_n_mv and vos_p_mv of each sample, cmrr bench, 40 samples at typical, run of 2026-12-25 20:15 UTC at 3f9d5c4.

.. list-table::
   :header-rows: 1

   * - region
     - mean (mV)
     - one sigma (mV)
     - largest (mV)
   * - mid-rail
     - -0.0355
     - 1.45
     - 2.82
   * - n-only
     - -0.0917
     - 1.48
     - 3.55
   * - p-only
     - -0.00523
     - 1.45
     - 2.73

.. end offset

.. begin atest

.. figure:: figures/datasheet_atest.png
   :width: 85%

   ATEST current and the main tail current in each test state at the five corners, testpin bench, run of 2026-12-25 20:15 UTC at 3f9d5c4.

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
     - -10.79
   * - 
     - main tail
     - 10.22
     - 10.02
     - 10.29
     - 10.27
     - 10.66
   * - 
     - ip (V)
     - 1.761
     - 1.546
     - 1.429
     - 1.87
     - 1.466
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
     - 40.44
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

.. end atest

.. begin layout

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input_stage run
     - result
   * - area
     - 17,099 um2
   * - extracted wiring capacitance
     - 1,107 fF
   * - DRC
     - pass: no violation
   * - LVS
     - pass: 42 devices and 16 ports match
   * - extraction
     - pass: 1107 fF and 0 resistors of wiring in build/signoff/input_stage/netlists/input_stage.spice
   * - verdict
     - SIGNOFF PASS

.. end layout

.. begin voltage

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
     - 3.5998
     - 3.5998
     - 3.5998
   * - fast_hot
     - 3.6
     - 3.5998
     - 3.5998
     - 3.5998
     - 3.5998

The shortest devices in the cells of that run's testpin bench at fast_cold have L = 0.6 um (sg13_hv_nmos) and 0.5 um (sg13_hv_pmos).

.. end voltage

.. begin pending

signoff/pending holds no row, and the run had no open item.

.. end pending
