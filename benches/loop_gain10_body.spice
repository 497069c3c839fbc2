.include span_probe.spice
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

* chop_level 0 gives the straight phase and 1 the crossed one, with CLK held low
vchop chop_raw 0 {chop_level*vdd}
rchop chop_raw CHOP 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_probe
cload OUT 0 20p

* With CLK still the divider can rest in either phase, and a DC solution from scratch lands in
* either of them, whatever a .nodeset on the slave latch asks for; where the supply detector
* releases during source stepping the phase lines stall between the rails and the solution is
* lost. The holds tie the slave and the three phase lines to the levels of the phase that
* chop_level selects, at DC only like the pins, and the post script refuses a run in which
* they carry current.
lhold xdut.xclock.slave slave_hold 1e12
ehold slave_hold 0 VDD 0 {1 - chop_level}
lhold_ph1 xdut.PH1 ph1_hold 1e12
ehold_ph1 ph1_hold 0 VDD 0 {1 - chop_level}
lhold_ph1b xdut.PH1B ph1b_hold 1e12
ehold_ph1b ph1b_hold 0 VDD 0 {chop_level}
lhold_ph2 xdut.PH2 ph2_hold 1e12
ehold_ph2 ph2_hold 0 VDD 0 {chop_level}

.control
set num_threads=1
option klu
set bench_root = $ROOT
set pins_folder = $ROOT/build/netlist
source $ROOT/benches/supply.ngs

* the pinned operating points converge by plain Newton steps, which noopiter would skip
option noopiter=0

* op-amp input common mode from 0.05 V to VDD-0.05 V in 25 mV steps
* the grid keeps the open-loop gain at 4.7 MHz (point 29 of the sweep) for the finer search
set loop_file = loop_gain10.dat
set open_loop = 1
set scan_index = 29
set point_script = $ROOT/benches/loop_point.ngs
set scan_script = $ROOT/benches/loop_scan.ngs
set inside_script = $ROOT/benches/loop_inside.ngs
set grid_script = $ROOT/benches/loop_grid.ngs
set grid_body = $ROOT/benches/loop_point.ngs
let grid_level = vector(200)*0
let grid_value = vector(200)*0
let grid_count = 0
let grid_step = 0.025
let grid_low = 0.05
let grid_high = supply - 0.05 + 0.001
source $ROOT/benches/loop_grid.ngs

* finer steps around the grid's dips
source $ROOT/benches/loop_refine.ngs
.endc
