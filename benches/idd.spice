idd: idle supply current at mid-rail input, from a transient
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice

vsupply vdd_raw 0 pwl(0 0 5u {vdd})
rsupply vdd_raw VDD 0.5
* the bench reference has its own supply, so i(vsupply) is the amplifier's alone
vbias_supply bias_sup 0 pwl(0 0 5u {vdd})
ibias_ref bias_sup IBIAS pwl(0 0 5u 10u)
rbias_ref bias_sup IBIAS 10meg
vrefsrc ref_raw 0 pwl(0 0 5u {vdd/2})
rref ref_raw REF 10
vinp_src inp_raw 0 pwl(0 0 5u {vdd/2})
vinn_src inn_raw 0 pwl(0 0 5u {vdd/2})
rinp inp_raw INP 10
rinn inn_raw INN 10

rtm1 TM1 0 1k
rtm0 TM0 0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_amp
cload OUT 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 10n 30u 0 20n
let idd = -i(vsupply)
wrdata idd.dat idd
.endc
.end
