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

.control
set num_threads=1
option klu
source @root@/benches/supply.ngs
let step = half/40
dc vcm_src 0 $&half $&step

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
