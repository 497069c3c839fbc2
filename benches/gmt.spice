gmt: input-stage GmT over the op-amp input common mode, gain-10 configuration
.include span_probe.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/summing_stage.spice
.include ../build/netlist/output_stage.spice
.include ../build/netlist/test_mux.spice
.include ../build/netlist/gain_network.spice
.include ../build/netlist/chopper_in.spice
.include ../build/netlist/chop_clock.spice
.include ../build/netlist/pins.spice

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10

* common mode, a held offset on each input, and an AC drive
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
set bench_root = $ROOT
set pins_folder = $ROOT/build/netlist
source $ROOT/benches/supply.ngs

* saturation margin of the summing stage, saved at every step of the sweep
shell python3 $ROOT/benches/saturation.py cells.spice run.sp
source saturation_vectors.ngs
* a save inside a sourced file does not take, so the sourced file only names the vectors
save all $saturation_vectors
source $ROOT/benches/gmt_sweep.ngs
source saturation_write.ngs

* the pinned operating points converge by plain Newton steps, which noopiter would skip
option noopiter=0
source $ROOT/benches/gmt_ac.ngs
source $ROOT/benches/gmt_overdrive.ngs
option noopiter
.endc
.end
