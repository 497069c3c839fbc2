model_blocks: replica and main tails over the op-amp input common mode, offset and open-loop gain, gain-10 configuration
.include @header@
.include @netlist@
.include @root@/benches/span_probe.spice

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
set wr_singlescale
set wr_vecnames
source @root@/benches/supply.ngs

* tails at the op-amp input points of the gmt bench
setplot const
let first = (11*0.05 - half)/10
let last = (11*(supply - 0.05) - half)/10 + 0.001
let step = 11*0.025/10
dc vcm_src $&first $&last $&step
let vcm = (v(xdut.IP) + v(xdut.IM))/2
let ibn = i(v.xdut.xopamp.vprobe_tl) + i(v.xdut.xopamp.vprobe_tr)
let ibp = i(v.xdut.xopamp.vprobe_bl) + i(v.xdut.xopamp.vprobe_br)
let ibn_rep = i(v.xdut.xopamp.xinput.@probe_n@)
let ibp_rep = i(v.xdut.xopamp.xinput.@probe_p@)
wrdata tails.dat vcm ibn ibp ibn_rep ibp_rep

* offset and pair bias at mid-rail
setplot const
let mid = half
alter vcm_src dc = $&mid
op
let vcm = (v(xdut.IP) + v(xdut.IM))/2
let vos = v(xdut.IP) - v(xdut.IM)
let n_drain = v(xdut.xopamp.TR)
let n_source = @n_source@
let n_bulk = @n_bulk@
let p_drain = v(xdut.xopamp.BR)
let p_source = @p_source@
let p_bulk = @p_bulk@
wrdata operating.dat vcm vos n_drain n_source n_bulk p_drain p_source p_bulk

* open-loop gain of the loaded op-amp, drive on INN
alter @vinn_ac[acmag] = 1
ac dec 10 10m 100meg
let gain = v(xdut.OUT_OPAMP)/(v(xdut.IP) - v(xdut.IM))
wrdata openloop.dat gain
.endc
.end
