* whole-circuit transient shared by transient and transient_chopped, which set chopped and tw
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice

.param tr=100n
.param vd=0.05
.param fclk=500k duty=0.4 edge=10n clk_delay=1u
.csparam chopped={chopped}
.csparam tw={tw}
.csparam vd={vd}
.csparam fclk={fclk}
.csparam tstop={7*tw}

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

* CHOP strapped to the supply and CLK from a driver at VDD levels, first edge after the ramp
.if (chopped == 1)
rchop CHOP VDD 1k
vclk clk_raw 0 pulse(0 {vdd} {clk_delay} {edge} {edge} {duty/fclk - edge} {1/fclk})
rclk clk_raw CLK 100
.else
rchop CHOP 0 1k
rclk CLK 0 1k
.endif
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_amp
cload OUT 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(vdd_raw) v(REF) v(OUT) v(INP) v(INN) v(xdut.xopamp.gp) v(xdut.xopamp.gn) v(CLK)
tran 20n $&tstop 0 20n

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
let clk = v(CLK)
if chopped > 0
  wrdata transient.dat vdd ref out vinp vinn vgsmax clk
  echo "fclk" > clock.dat
  echo "$&fclk" >> clock.dat
else
  wrdata transient.dat vdd ref out vinp vinn vgsmax
end

* window schedule, as in the sources above
let supply = vecmax(v(vdd_raw))
let half = supply/2
let end1 = 2*tw
let end2 = 3*tw
let end3 = 4*tw
let end4 = 5*tw
let end5 = 6*tw
let low = -vd
echo "tstart tend vd vcm" > steps.dat
echo "0 $&end1 $&vd $&half" >> steps.dat
echo "$&end1 $&end2 $&low $&half" >> steps.dat
echo "$&end2 $&end3 $&vd 0" >> steps.dat
echo "$&end3 $&end4 $&low 0" >> steps.dat
echo "$&end4 $&end5 $&vd $&supply" >> steps.dat
echo "$&end5 $&tstop $&low $&supply" >> steps.dat
.endc
