offset: output and tail currents against input common mode with both inputs tied, gain-10 configuration
.include span_probe.spice
.include ../build/netlist/pins.spice

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10
vcm_src cm 0 0
rinp cm INP 10
vinn_ac cm inn_raw dc 0 ac 0
rinn inn_raw INN 10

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
set bench_root = $ROOT
set pins_folder = $ROOT/build/netlist
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd_raw)
let high = supply + 0.0001
dc vcm_src 0 $&high 0.025
let vcm = v(cm)
let out = v(OUT)
let ref = v(REF)
let ibn = i(v.xdut.xopamp.vprobe_tl) + i(v.xdut.xopamp.vprobe_tr)
let ibp = i(v.xdut.xopamp.vprobe_bl) + i(v.xdut.xopamp.vprobe_br)
wrdata offset.dat vcm out ref ibn ibp

* the pinned operating points converge by plain Newton steps, which noopiter would skip
option noopiter=0
source $ROOT/benches/pair_share.ngs
option noopiter
.endc
.end
