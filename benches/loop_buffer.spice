loop_buffer: loop gain of the test buffer by a probe at the op-amp output, in the three test states
.param chop_level=0
.include loop_buffer_body.spice
.end
