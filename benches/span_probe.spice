* span_amp with zero-volt probes in the four pair outputs and a loop probe at the op-amp output
* keep it equal to span_opamp and span_amp but for the probes (tests/test_probe_netlist.py)

.subckt span_opamp_probe VDD VSS IP IM OUT IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE PH1 PH1B
xbias VDD VSS IBIAS VBN VBP VBP1 VBPC VBNC VBNCI VABP VABN VBPCI bias
xinput VDD VSS IP IM TL_PAIR TR_PAIR BL_PAIR BR_PAIR VBN_TAIL VBP_TAIL VBPCI VBNCI ITN ITP P_ENABLE P_DISABLE input_stage
xsumming VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN CTR CBR PH1 PH1B summing_stage
xoutput VDD VSS GP GN CTR CBR OUT VABP VABN output_stage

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
cwire_ctr CTR VSS 30f
cwire_cbr CBR VSS 30f
cwire_gp GP VSS 20f
cwire_gn GN VSS 20f
.ends span_opamp_probe

.subckt span_probe VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK
xopamp VDD VSS IP IM OUT_OPAMP IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE PH1 PH1B span_opamp_probe

* loop probe at the op-amp output, inert unless a bench sets its AC drive
vloop OUT_OPAMP OUT dc 0 ac 0
iloop VSS OUT dc 0 ac 0

xmux VDD VSS TM1 TM0 VBN VBP VBN_TAIL VBP_TAIL ITN ITP ATEST P_ENABLE P_DISABLE NORMAL NORMAL_B test_mux
xchopper VDD VSS SIG TAP OUT IP IM PH1 PH2 NORMAL NORMAL_B chopper_in
xclock VDD VSS CHOP CLK PH1 PH1B PH2 chop_clock
xnetwork INP INN REF OUT TAP SIG VSS gain_network

* wire loads between blocks
cwire_sig SIG VSS 30f
cwire_ip IP VSS 40f
cwire_im IM VSS 40f
cwire_tap TAP VSS 30f
cwire_out OUT VSS 100f
cwire_ph1 PH1 VSS 60f
cwire_ph1b PH1B VSS 60f
cwire_ph2 PH2 VSS 40f
.ends span_probe
