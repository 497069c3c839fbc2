loop_gain10_crossed: loop gain of the gain-10 configuration in the crossed phase of the chopper, CHOP high and CLK held low
.param chop_level=1
.include loop_gain10_body.spice
.end
