* span_amp: difference amplifier, OUT = REF + 10 (INP - INN), chopped while CHOP is high

.subckt span_amp VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK
xopamp VDD VSS IP IM OUT IBIAS VBN VBP VBN_TAIL VBP_TAIL ITN ITP P_ENABLE P_DISABLE PH1 PH1B span_opamp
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
.ends span_amp
