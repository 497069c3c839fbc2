testpin: ATEST current in the both-on, n-only and p-only states, each at its own input level
.include span_probe.spice

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10

* buffer input ip = (10 INP + REF)/11 is set through INP; INN has no effect in a test state
vinp_src inp_raw 0 {vdd/2}
rinp inp_raw INP 10
vinn_src inn_raw 0 {vdd/2}
rinn inn_raw INN 10

vtm1 tm1_raw 0 0
vtm0 tm0_raw 0 0
rtm1 tm1_raw TM1 1k
rtm0 tm0_raw TM0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_probe
cload OUT 0 20p

.control
set num_threads=1
source $ROOT/benches/supply.ngs
set filetype=ascii
echo "state ipin itailn itailp vgsmax vip" > testpin.dat

* both-on: sweep ip, read at the centre of the overlap, where the two tails are equal
alter vtm1 dc = $&supply
alter vtm0 dc = $&supply
let low = (11*0.05 - half)/10
let high = (11*(supply - 0.05) - half)/10
let centre = low - 1
dc vinp_src $&low $&high 0.01
let ibn = i(v.xdut.xopamp.vprobe_tl) + i(v.xdut.xopamp.vprobe_tr)
let ibp = i(v.xdut.xopamp.vprobe_bl) + i(v.xdut.xopamp.vprobe_br)
* a failed meas leaves the sentinel below the sweep
meas dc centre when ibn=ibp
if centre < low
  echo "no crossing of the tail currents in the both-on state"
  quit 1
end
alter vinp_src dc = $&centre
set state = 1
source $ROOT/benches/testpin_state.ngs

* n-only at ip = 0.75 VDD
alter vtm1 dc = 0
let level = (11*0.75*supply - half)/10
alter vinp_src dc = $&level
set state = 2
source $ROOT/benches/testpin_state.ngs

* p-only at ip = 0.25 VDD
alter vtm1 dc = $&supply
alter vtm0 dc = 0
let level = (11*0.25*supply - half)/10
alter vinp_src dc = $&level
set state = 3
source $ROOT/benches/testpin_state.ngs

* normal mode at mid-rail, for the device voltages alone
alter vtm1 dc = 0
alter vtm0 dc = 0
alter vinp_src dc = $&half
op
write nodes0.raw
.endc
.end
