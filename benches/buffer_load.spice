buffer_load: both-on readout as a unity buffer at ip = 2.75 V, OUT loaded by cl
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice
.param cl=0

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10
* ip = (10 INP + REF)/11 = 2.75 V, with a 10 mV step at 2 us to kick the loop
vinp_src inp_raw 0 pwl(0 {(11*2.75 - vdd/2)/10} 2u {(11*2.75 - vdd/2)/10} 2.01u {(11*2.75 - vdd/2)/10 + 0.011})
rinp inp_raw INP 10
vinn_src inn_raw 0 {vdd/2}
rinn inn_raw INN 10
vtm1 tm1_raw 0 {vdd}
vtm0 tm0_raw 0 {vdd}
rtm1 tm1_raw TM1 1k
rtm0 tm0_raw TM0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100
rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_amp
* 1 fF stands for no load, so that cl=0 still gives a capacitor
cload OUT 0 {cl + 1f}

.control
set num_threads=1
save v(OUT)
tran 0.2n 6u 0 0.2n
meas tran out_pp_late pp v(OUT) from=5u to=6u
meas tran out_mean avg v(OUT) from=5u to=6u
meas tran out_pp_early pp v(OUT) from=1u to=2u
print out_pp_late out_mean out_pp_early
.endc
.end
