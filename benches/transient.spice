transient: power-up, then gain-10 steps at input common mode 0, VDD/2 and VDD
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice

.param tr=100n tw=10u
.param vd=0.05

* supply and reference ramp together from zero
vsupply vdd_raw 0 pwl(0 0 {tr} {vdd})
rsupply vdd_raw VDD 0.5
vrefsrc ref_raw 0 pwl(0 0 {tr} {vdd/2})
rref ref_raw REF 10
ibias_ref VDD IBIAS pwl(0 0 {tr} 10u)
rbias_ref VDD IBIAS 10meg

* sense inputs, common mode and difference in windows of tw
* w1 vdd/2 +vd (with the ramp), w2 vdd/2 -vd, w3 0 +vd, w4 0 -vd, w5 vdd +vd, w6 vdd -vd
vinp_src inp_raw 0 pwl(0 0 {tr} {vdd/2+vd/2}
+ {2*tw} {vdd/2+vd/2} {2*tw+0.1u} {vdd/2-vd/2}
+ {3*tw} {vdd/2-vd/2} {3*tw+0.1u} {vd/2}
+ {4*tw} {vd/2} {4*tw+0.1u} {-vd/2}
+ {5*tw} {-vd/2} {5*tw+0.1u} {vdd+vd/2}
+ {6*tw} {vdd+vd/2} {6*tw+0.1u} {vdd-vd/2})
vinn_src inn_raw 0 pwl(0 0 {tr} {vdd/2-vd/2}
+ {2*tw} {vdd/2-vd/2} {2*tw+0.1u} {vdd/2+vd/2}
+ {3*tw} {vdd/2+vd/2} {3*tw+0.1u} {-vd/2}
+ {4*tw} {-vd/2} {4*tw+0.1u} {vd/2}
+ {5*tw} {vd/2} {5*tw+0.1u} {vdd-vd/2}
+ {6*tw} {vdd-vd/2} {6*tw+0.1u} {vdd+vd/2})
rinp inp_raw INP 10
rinn inn_raw INN 10

* test pins as a tester leaves them in normal mode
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
save v(VDD) v(vdd_raw) v(REF) v(OUT) v(INP) v(INN) v(xdut.xopamp.gp) v(xdut.xopamp.gn)
tran 20n 70u 0 20n

* largest gate-source voltage: output devices, and the decoder inputs that see the full supply
let vgs_out_p = v(VDD) - v(xdut.xopamp.gp)
let vgs_out_n = v(xdut.xopamp.gn)
let vgsmax = v(VDD)
let vgsmax = (vgs_out_p gt vgsmax)*vgs_out_p + (vgs_out_p le vgsmax)*vgsmax
let vgsmax = (vgs_out_n gt vgsmax)*vgs_out_n + (vgs_out_n le vgsmax)*vgsmax

let vdd = v(VDD)
let ref = v(REF)
let out = v(OUT)
let vinp = v(INP)
let vinn = v(INN)
wrdata transient.dat vdd ref out vinp vinn vgsmax

* window schedule, as in the sources above
let supply = vecmax(v(vdd_raw))
let half = supply/2
echo "tstart tend vd vcm" > steps.dat
echo "0 20e-6 0.05 $&half" >> steps.dat
echo "20e-6 30e-6 -0.05 $&half" >> steps.dat
echo "30e-6 40e-6 0.05 0" >> steps.dat
echo "40e-6 50e-6 -0.05 0" >> steps.dat
echo "50e-6 60e-6 0.05 $&supply" >> steps.dat
echo "60e-6 70e-6 -0.05 $&supply" >> steps.dat
.endc
.end
