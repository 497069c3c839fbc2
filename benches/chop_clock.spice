chop_clock: phase lengths, gaps and edges with a 40 % duty clock, and the phase left by a supply ramp
.param period=2u duty=0.4 edge=10n start=2u
.param fast_ramp=100n slow_ramp=1m ramp={fast_ramp} stopped_high=0
.csparam period={period}
.csparam start={start}
.csparam fast_ramp={fast_ramp}
.csparam slow_ramp={slow_ramp}
.csparam stop=26u

* the supply ramps from zero with CHOP tied to it; CLK either waits low and then runs at 500 kHz,
* or stays stopped at a level that follows the supply
vsupply vdd_raw 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_raw VDD 0.5
cdecouple VDD 0 10p
rchop vdd_raw CHOP 1k
vclk_run clk_run 0 pulse(0 {vdd} {start} {edge} {edge} {duty*period-edge} {period})
vclk_stop clk_raw clk_run pwl(0 0 {ramp} {stopped_high*vdd})
rclk clk_raw CLK 100

* the loads in span_amp, rounded up: three gate drivers, a demodulator inverter and the wire on
* PH1, three gate drivers and the wire on PH2, one demodulator inverter and the wire on PH1B
xclock VDD 0 CHOP CLK PH1 PH1B PH2 chop_clock
cph1 PH1 0 200f
cph1b PH1B 0 100f
cph2 PH2 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "period start fast_ramp slow_ramp" > chop_clock_setup.dat
echo "$&period $&start $&fast_ramp $&slow_ramp" >> chop_clock_setup.dat

* running clock, 12 periods after the start
save vdd ph1 ph1b ph2
tran 1n $&stop 0 20n
wrdata chop_clock.dat vdd ph1 ph1b ph2

* power-up with the clock stopped; the 1 ms ramps cap the step at 0.2 us, because the latches
* resolve abruptly near 0.6 V and a longer step ends the run with a time step too small; the
* power-ups integrate by backward Euler, whose damping carries the kit's MOS models through the
* latches' resolution, where Gear's second order stopped a slow ramp at fast_cold; reset
* restores the deck's options, so the option follows each reset
alterparam start = 1
reset
option maxord=1
save vdd ph1 ph1b ph2
tran 1n 1u 0 20n
wrdata powerup_fast_low.dat vdd ph1 ph1b ph2

alterparam stopped_high = 1
reset
option maxord=1
save vdd ph1 ph1b ph2
tran 1n 1u 0 20n
wrdata powerup_fast_high.dat vdd ph1 ph1b ph2

alterparam ramp = $&slow_ramp
reset
option maxord=1
save vdd ph1 ph1b ph2
tran 1u 1.05m 0 0.2u
wrdata powerup_slow_high.dat vdd ph1 ph1b ph2

alterparam stopped_high = 0
reset
option maxord=1
save vdd ph1 ph1b ph2
tran 1u 1.05m 0 0.2u
wrdata powerup_slow_low.dat vdd ph1 ph1b ph2
.endc
.end
