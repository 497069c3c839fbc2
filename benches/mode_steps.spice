mode_steps: test codes changed while powered, tail-copy nodes against the rails
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice

.param tw=5u te=20n

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg

* buffer input at 0.75 VDD, the n-only level, so the p-only and both-on currents are not the testpin figures
vinp_src inp_raw 0 {0.75*vdd + (0.75*vdd - vdd/2)/10}
rinp inp_raw INP 10
vinn_src inn_raw 0 {vdd/2}
rinn inn_raw INN 10

* codes 00, 01, 11, 10, 00 for tw each
vtm1 tm1_raw 0 pwl(0 0 {2*tw} 0 {2*tw+te} {vdd} {4*tw} {vdd} {4*tw+te} 0)
vtm0 tm0_raw 0 pwl(0 0 {tw} 0 {tw+te} {vdd} {3*tw} {vdd} {3*tw+te} 0)
rtm1 tm1_raw TM1 1k
rtm0 tm0_raw TM0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_amp
cload OUT 0 20p

.control
set num_threads=1
save v(VDD) v(xdut.ITN) v(xdut.ITP) i(vatest)
tran 10n 25u 0 10n
let itp_over = v(xdut.ITP) - v(VDD)
let itn_under = -v(xdut.ITN)
meas tran itp_over_v max itp_over from=0.5u to=25u
meas tran itn_under_v max itn_under from=0.5u to=25u
meas tran atest_n_ua avg i(vatest) from=9u to=10u
meas tran atest_both_ua avg i(vatest) from=14u to=15u
meas tran atest_p_ua avg i(vatest) from=19u to=20u
let sink_n_ua = -1e6*atest_n_ua
let sink_both_ua = -1e6*atest_both_ua
let sink_p_ua = -1e6*atest_p_ua
print sink_n_ua sink_both_ua sink_p_ua
.endc
.end
