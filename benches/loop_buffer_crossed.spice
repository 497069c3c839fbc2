loop_buffer_crossed: loop gain of the test buffer in the three test states, in the crossed phase of the chopper, CHOP high and CLK held low
.param chop_level=1
.include loop_buffer_body.spice
.end
