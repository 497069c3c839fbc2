chop: period-averaged input offset and ripple with the chopper running, gain-10 configuration, REF at the input common mode
.include ../spice/span_opamp.spice
.include ../spice/span_amp.spice

* One transient holds the three regions. The first window starts from the operating point in
* the straight phase; after each window CLK stays low, the common mode ramps to the next region
* and the loop settles in the held phase before CLK runs again. A window is one whole chopping
* period, two CLK periods from a rising edge of CLK, as the sensor chip's decimation filter
* takes it; the edge that would start the next period is not run.
.param fclk=500k duty=0.4 edge=10n
.param rail_gap=0.3 lead=0.3u ramp=1u settle=4u
.param period={1/fclk} high={duty/fclk}
.param window={2/fclk}
.param start1={lead}
.param start2={start1 + window + settle}
.param start3={start2 + window + settle}
.param stop={start3 + window}
.param ramp2={start1 + window + 0.2u}
.param ramp3={start2 + window + 0.2u}
.csparam fclk={fclk}
.csparam edge={edge}
.csparam lead={lead}
.csparam start1={start1}
.csparam start2={start2}
.csparam start3={start3}
.csparam window={window}
.csparam stop={stop}

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg

* inputs and REF on one level, so the gain network carries no current and its mismatch reads
* as CMRR elsewhere; mid-rail, then the n-only region, then the p-only region
vcm_src cm 0 pwl(0 {vdd/2} {ramp2} {vdd/2} {ramp2 + ramp} {vdd - rail_gap}
+ {ramp3} {vdd - rail_gap} {ramp3 + ramp} {rail_gap})
rinp cm INP 10
rinn cm INN 10
rref cm REF 10

rtm1 TM1 0 1k
rtm0 TM0 0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

* chopper on; the clock from a driver with real edges, two periods a window and held low
* between windows, so that each window starts and ends in the phase of the operating point
vchop chop_raw 0 {vdd}
rchop chop_raw CHOP 1k
vclk clk_raw 0 pwl(
+ 0 0
+ {start1 - edge/2} 0 {start1 + edge/2} {vdd} {start1 + high - edge/2} {vdd} {start1 + high + edge/2} 0
+ {start1 + period - edge/2} 0 {start1 + period + edge/2} {vdd}
+ {start1 + period + high - edge/2} {vdd} {start1 + period + high + edge/2} 0
+ {start2 - edge/2} 0 {start2 + edge/2} {vdd} {start2 + high - edge/2} {vdd} {start2 + high + edge/2} 0
+ {start2 + period - edge/2} 0 {start2 + period + edge/2} {vdd}
+ {start2 + period + high - edge/2} {vdd} {start2 + period + high + edge/2} 0
+ {start3 - edge/2} 0 {start3 + edge/2} {vdd} {start3 + high - edge/2} {vdd} {start3 + high + edge/2} 0
+ {start3 + period - edge/2} 0 {start3 + period + edge/2} {vdd}
+ {start3 + period + high - edge/2} {vdd} {start3 + period + high + edge/2} 0)
rclk clk_raw CLK 100

xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_amp
cload OUT 0 20p

* the divider holds either phase while CLK stands still, and a nodeset does not pick one in the whole
* amplifier; the slave latch is tied high at the operating point through an inductor that opens in the run
lhold xdut.xclock.slave slave_hold 1e12
ehold slave_hold 0 VDD 0 1

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
echo "fclk lead start1 start2 start3 window" > chop_run.dat
echo "$&fclk $&lead $&start1 $&start2 $&start3 $&window" >> chop_run.dat
save v(OUT) v(REF) v(VDD) v(xdut.PH1)
* the 50 ns step cap holds between the edges; the edges set their own steps
tran 5n $&stop 0 50n
let out = v(OUT)
let ref = v(REF)
let ph1 = v(xdut.PH1)
let vdd = v(VDD)
wrdata chop.dat out ref ph1 vdd
.endc
.end
