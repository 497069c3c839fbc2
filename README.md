# estuary-span

estuary-span is a rail-to-rail input difference amplifier for SG13G2 sensor chips. It measures shunts and bridges at either rail with a fixed gain of 10 V/V, so OUT = REF + 10 (INP - INN), from 2.7 to 3.6 V and -40 to 125 C. The op-amp's complementary input stage keeps its total transconductance GmT flat over the whole common-mode range by gradual tail-current switching. Replica pairs copy the n and p tail currents, the copies are compared on two nodes, and a 3:1 mirror raises the tail of the surviving pair from IB towards 4 IB while the other pair turns off.

```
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
```

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| INP, INN | input | sense inputs, 0 V to VDD |
| REF | input | output reference, from a low impedance |
| OUT | output | REF + 10 (INP - INN), 20 pF load |
| IBIAS | input | 10 uA reference current, sunk by a diode-connected nMOS |
| TM1, TM0 | input | static test-mode code, pulled down inside (open pins give normal mode) |
| ATEST | analog | tail-copy current in a test state, open in normal mode |

| TM1 TM0 | state | amplifier | ATEST |
|---|---|---|---|
| 0 0 | normal | gain 10 | open |
| 0 1 | n-only | unity buffer of ip, p tail off, n tail at 4 IB | copy of the n tail |
| 1 0 | p-only | unity buffer of ip, n tail off, p tail at 4 IB | copy of the p tail |
| 1 1 | both-on readout | unity buffer of ip | copy of the n tail |

## Results

The figures below come from one run of `make test` in a fresh clone at commit 82cb9aa on 2026-12-25, whose `signoff run signoff/span.toml` ended in SIGNOFF OPEN after 897 s on 8 cores. The same run at commit 203a248 gave every figure of the table unchanged. Every figure is from the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so the rows that the specification sets on the extracted core are met on the schematic only.

| row | limit | unit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| GmT variation | at most 30 | % | 20.0 | 18.1 | 17.7 | 20.8 | 18.9 |
| gain error | -1 to 1 | % | -0.058 | -0.053 | -0.078 | -0.062 | -0.104 |
| phase margin, gain 10 | at least 55 | deg | 64.8 | 66.4 | 70.0 | 61.2 | 66.0 |
| phase margin, buffer | at least 55 | deg | 64.5 | 62.6 | 66.8 | 61.2 | 62.2 |
| GBW | at least 4 | MHz | 5.35 | 5.06 | 4.41 | 6.01 | 5.17 |
| test-pin tail ratio | 3.6 to 4.4 | A/A | 3.992 | 3.991 | 3.908 | 4.007 | 3.854 |
| whole-circuit transient error | at most 1 | % | 0.057 | 0.051 | 0.063 | 0.061 | 0.099 |
| start-up | at most 20 | us | 0.48 | 0.48 | 0.51 | 0.47 | 0.48 |

| row | limit | result | where |
|---|---|---|---|
| supply current | at most 600 uA | 435.4 uA | typical |
| main function at typical | at most 1 % | 0.057 % | typical |
| mismatch yield | at least 0.9 | 0.975 and 1.0 | slow_cold and slow_hot, 40 samples each |
| offset shift (stretch) | at most 3 mV | 0.145 mV | typical |
| CMRR under mismatch (stretch) | at least 70 dB | 61.6 dB, unmet | worst of 40 samples at typical (99 dB from the same run's offset bench without mismatch) |

The same run's gmt bench gave rail ratios (ibn_rail_ratio, ibp_rail_ratio) of 4.06 and 4.00 at typical, and between 3.86 and 4.09 at the other corners. The overlap of both pairs was 0.91 V at slow_cold. The GmT plot below was drawn by benches/plot_gmt.py from that run's gmt data.

![GmT and tail currents over the op-amp input common mode at the five corners](doc/figures/gmt_corners.png)

The model, the decoder logic, the input_stage layout and the four planted faults are not built yet, and their rows stand in signoff/pending, which the run prints. The CMRR stretch row is unmet and gates nothing. In the eight samples of 40 that fell below 70 dB, the p-only region set the figure (61.6 to 69.5 dB) while the n-only region of the same samples read 76 dB or more. The mechanism has not been separated by a run yet. A mismatch sample (one GmT sweep and one gain sweep) took 60 s median and 72 s at most in that run, with eight samples side by side.

## Set-up

Two commands do all the set-up on a fresh machine. The first runs the main job, a GmT sweep at typical (tt, 3.3 V, 27 C), and writes a plot into build/. The second runs the tests and the sign-off.

```
make gm-sweep
make test
```

`make test` installs the Python packages of requirements.txt, writes the cell netlists from the xschem schematics, runs pytest and then `signoff run` on each configuration in signoff/. The machine must have ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off tool. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which the run prints.

## Tester targets

| target | variables | what it runs |
|---|---|---|
| `make gm-sweep` | CORNER (tt, ss, ff), VDD, T | GmT and both tail currents over the op-amp input range, with a plot |
| `make testmode` | TM (both, nonly, ponly), CORNER, VDD, T | the testpin bench, ATEST and tail currents of one state |
| `make mc` | CORNER, VDD, T | 40 fixed-seed mismatch samples of the GmT and gain sweeps |
| `make mc-testpin` | CORNER, VDD, T | the testpin bench over 40 mismatch samples, recorded in doc/records |
| `make layout drc lvs pex model-check datasheet` | | not built yet, each stops with a message |

CORNER picks the process of a corner of the configuration (tt typical, ss slow_cold, ff fast_cold, with their resistor and capacitor corners), and VDD and T then set the supply and temperature.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells and symbols (bias, input_stage, summing_stage, output_stage, test_mux, gain_network); the schematics are the source, except gain_network, which draw_gain_network.py types |
| spice | span_opamp and span_amp, hand-written above the leaf cells |
| benches | ngspice decks, their control scripts (.ngs), post scripts, and span_probe |
| measure | the Python measurement code that the post scripts call |
| tests | pytest, with self-made inputs in tests/cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design failures, records and figures |
