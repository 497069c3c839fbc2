loop_gain10: loop gain of the gain-10 configuration by a probe at the op-amp output, output at REF
.param chop_level=0
.include loop_gain10_body.spice
.end
