* span_amp with zero-volt probes in the four pair outputs and a loop probe at the op-amp output
* keep it equal to span_opamp and span_amp but for the probes (tests/test_probe_netlist.py)

.subckt span_opamp_probe VDD VSS IP IM OUT IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE
xbias VDD VSS IBIAS VBN VBP VBP1 VBPC VBNC VBNCI VABP VABN VBPCI bias
xinput VDD VSS IP IM TL_PAIR TR_PAIR BL_PAIR BR_PAIR VBN_TAIL VBP_TAIL VBPCI VBNCI ITN ITP P_ENABLE P_DISABLE input_stage
xsumming VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN summing_stage
xoutput VDD VSS GP GN TR BR OUT VABP VABN output_stage

* probes, positive for current into the n pair drains and out of the p pair drains
vprobe_tl TL TL_PAIR 0
vprobe_tr TR TR_PAIR 0
vprobe_bl BL_PAIR BL 0
vprobe_br BR_PAIR BR 0

* wire loads between blocks
cwire_tl TL VSS 30f
cwire_tr TR VSS 30f
cwire_bl BL VSS 30f
cwire_br BR VSS 30f
cwire_gp GP VSS 20f
cwire_gn GN VSS 20f
.ends span_opamp_probe

.subckt span_probe VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST
xopamp VDD VSS IP IM OUT_OPAMP IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE span_opamp_probe

* loop probe at the op-amp output, inert unless a bench sets its AC drive
vloop OUT_OPAMP OUT dc 0 ac 0
iloop VSS OUT dc 0 ac 0

xmux VDD VSS TM1 TM0 TAP OUT IM VBN VBP VBN_TAIL VBP_TAIL ITN ITP ATEST P_ENABLE P_DISABLE test_mux
xnetwork INP INN REF OUT TAP IP VSS gain_network

* wire loads between blocks
cwire_ip IP VSS 40f
cwire_im IM VSS 40f
cwire_tap TAP VSS 30f
cwire_out OUT VSS 100f
.ends span_probe
