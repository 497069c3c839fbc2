* span_opamp: bias, input stage, summing stage and output stage
* the tail gate lines leave the cell so that test_mux can cut and pull them
* the Miller plates land on CTR and CBR, behind the demodulators

.subckt span_opamp VDD VSS IP IM OUT IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE PH1 PH1B
xbias VDD VSS IBIAS VBN VBP VBP1 VBPC VBNC VBNCI VABP VABN VBPCI bias
xinput VDD VSS IP IM TL TR BL BR VBN_TAIL VBP_TAIL VBPCI VBNCI ITN ITP P_ENABLE P_DISABLE input_stage
xsumming VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN CTR CBR PH1 PH1B summing_stage
xoutput VDD VSS GP GN CTR CBR OUT VABP VABN output_stage

* wire loads between blocks
cwire_tl TL VSS 30f
cwire_tr TR VSS 30f
cwire_bl BL VSS 30f
cwire_br BR VSS 30f
cwire_ctr CTR VSS 30f
cwire_cbr CBR VSS 30f
cwire_gp GP VSS 20f
cwire_gn GN VSS 20f
.ends span_opamp
