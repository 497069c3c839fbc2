transient_chopped: power-up, then gain-10 steps at input common mode 0, VDD/2 and VDD, with CHOP high and CLK at 500 kHz
.param chopped=1 tw=10u
.include transient_body.spice
.end
