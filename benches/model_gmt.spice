model_gmt: transistor GmT over the op-amp input common mode, the gmt bench on the same netlist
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

vcm_src cm 0 0
vinp_dc inp_dc cm 0
vinn_dc inn_dc cm 0
vinp_ac inp_raw inp_dc dc 0 ac 0
vinn_ac inn_raw inn_dc dc 0 ac 0 180
rinp inp_raw INP 10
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
set bench_root = @root@
set pins_folder = @root@/build/netlist
source @root@/benches/supply.ngs
source @root@/benches/gmt_sweep.ngs

* the pinned operating points converge by plain Newton steps, which noopiter would skip
option noopiter=0
source @root@/benches/gmt_ac.ngs
option noopiter
.endc
.end
