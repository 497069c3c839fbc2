* span_amp built from the Verilog-A modules of span_amp.va
* the zero-volt probe vprobe_sum carries the input stage's current into the summing node
* CLK is a port only, because the model holds the chopped offset and does not chop

.subckt span_amp_model VDD VSS INP INN REF OUT CHOP CLK runit=10k
ninput IP IM SUM VDD VSS CHOP span_input_fit
vprobe_sum SUM SUM_GAIN 0
ngain SUM_GAIN OUT VDD VSS span_gain_fit

* an open CHOP reads low, as the pull-downs of span_amp make it
rchop_pull CHOP VSS 1meg

* gain network, 2 and 20 units
r1 INN IM {2*runit}
r2 IM OUT {20*runit}
r3 INP IP {2*runit}
r4 IP REF {20*runit}
.ends span_amp_model
