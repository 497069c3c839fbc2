offset_budget: input offset at mid-rail against a unit shift of each device, gain-10 configuration, output at REF
.include @header@
.include @netlist@
.include @root@/benches/span_probe.spice
.include @root@/build/netlist/pins.spice

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10

* both inputs at REF put the op-amp input at mid-rail and leave the gain network without current;
* the sweep starts at VSS, where the operating point converges, as in the gmt bench
vcm_src cm 0 0
rinp cm INP 10
rinn cm INN 10

rtm1 TM1 0 1k
rtm0 TM0 0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_probe
cload OUT 0 20p

* The first operating point, solved from scratch, was lost at fast_cold: gmin and source stepping
* failed with singular-matrix warnings in test_mux and chop_clock. The holds tie the slave latch and
* the three phase lines to the straight phase at DC, as in the loop benches, and the script refuses a
* sweep in which they carry over 1 uA, so the divider still has to keep its phase by itself.
lhold xdut.xclock.slave slave_hold 1e12
ehold slave_hold 0 VDD 0 1
lhold_ph1 xdut.PH1 ph1_hold 1e12
ehold_ph1 ph1_hold 0 VDD 0 1
lhold_ph1b xdut.PH1B ph1b_hold 1e12
ehold_ph1b ph1b_hold 0 VDD 0 0
lhold_ph2 xdut.PH2 ph2_hold 1e12
ehold_ph2 ph2_hold 0 VDD 0 0

.control
set num_threads=1
option klu
source @root@/benches/supply.ngs
let step = half/40
dc vcm_src 0 $&half $&step
let level = v(cm)
let ph1 = v(xdut.PH1)
let ph2 = v(xdut.PH2)
let rail = v(VDD)
let hold = abs(i(lhold)) + abs(i(lhold_ph1)) + abs(i(lhold_ph1b)) + abs(i(lhold_ph2))
set wr_singlescale
set wr_vecnames
wrdata @phase@ level ph1 ph2 rail hold

* every single-source run starts from the sweep's mid-rail point, held by the pins
alter vcm_src dc = $&half
source @hold@
source @root@/build/netlist/pins_on.ngs
option noopiter=0
op
source @operating@
source @runs@
.endc
.end
