* span_amp: difference amplifier, OUT = REF + 10 (INP - INN)

.subckt span_amp VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST
xopamp VDD VSS IP IM OUT IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE span_opamp
xmux VDD VSS TM1 TM0 TAP OUT IM VBN VBP VBN_TAIL VBP_TAIL ITN ITP ATEST P_ENABLE P_DISABLE test_mux
xnetwork INP INN REF OUT TAP IP VSS gain_network

* wire loads between blocks
cwire_ip IP VSS 40f
cwire_im IM VSS 40f
cwire_tap TAP VSS 30f
cwire_out OUT VSS 100f
.ends span_amp
