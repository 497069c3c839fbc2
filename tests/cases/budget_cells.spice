* every cell of span_amp cut to a few devices, the input stage as extracted fingers
.subckt span_probe VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK
xopamp VDD VSS IP IM OUT IBIAS VBN VBP P_ENABLE span_opamp_probe
xmux VDD VSS TM1 TM0 P_ENABLE NORMAL test_mux
xchopper VDD VSS SIG TAP OUT IP IM PH1 NORMAL chopper_in
xclock VDD VSS CHOP CLK PH1 chop_clock
xnetwork INP INN REF OUT TAP SIG VSS gain_network
.ends span_probe

.subckt span_opamp_probe VDD VSS IP IM OUT IBIAS VBN VBP P_ENABLE
xbias VDD VSS IBIAS VBN VBP VBP1 VBPC VBNC VABP VABN bias
xinput VDD VSS IP IM TL_PAIR TR_PAIR BL_PAIR BR_PAIR VBN VBP input_stage
xsumming VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN summing_stage
xoutput VDD VSS GP GN OUT output_stage
vprobe_tl TL TL_PAIR 0
vprobe_tr TR TR_PAIR 0
vprobe_bl BL_PAIR BL 0
vprobe_br BR_PAIR BR 0
.ends span_opamp_probe

.subckt bias VDD VSS IBIAS VBN VBP VBP1 VBPC VBNC VABP VABN
XM1 VBN VBN VSS VSS sg13_hv_nmos w=18u l=6u ng=2 m=1
XR1 YB VSS VSS rppd w=1u l=192u m=1 b=0
CW1 VBN VSS 50f m=1
.ends

.subckt input_stage VDD VSS IP IM TL TR BL BR VBN VBP
X0 VDD VDD VDD VDD sg13_hv_pmos w=10u l=4u pre_layout=0
X7 sn IM TL VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X92 TL IM sn VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X68 TR IP sn VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X107 sn IP TR VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X33 BL IM sp wp sg13_hv_pmos w=17u l=3u pre_layout=0
X39 sp IM BL wp sg13_hv_pmos w=17u l=3u pre_layout=0
X77 BR IP sp wp sg13_hv_pmos w=17u l=3u pre_layout=0
X83 sp IP BR wp sg13_hv_pmos w=17u l=3u pre_layout=0
X8 snr IM nrep VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X74 nrep IP snr VSS sg13_hv_nmos w=10u l=6u pre_layout=0
X21 spr IP prep wp sg13_hv_pmos w=17u l=3u pre_layout=0
X27 prep IM spr wp sg13_hv_pmos w=17u l=3u pre_layout=0
X9 VSS VBN sn VSS sg13_hv_nmos w=9u l=6u pre_layout=0
X16 sn VBN VSS VSS sg13_hv_nmos w=9u l=6u pre_layout=0
X15 VDD VBP sp VDD sg13_hv_pmos w=10u l=4u pre_layout=0
C0 sn VSS 1.2f
.ends

.subckt summing_stage VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN
XR3 VDD TSL VSS rppd w=8u l=123u m=1 b=0
XR4 VDD TSR VSS rppd w=8u l=123u m=1 b=0
XC1 SL VSS cap_cmim w=58u l=58u m=1
XM1 TL VBP1 TSL VDD sg13_hv_pmos w=200u l=4u ng=16 m=1
XM2 TR VBP1 TSR VDD sg13_hv_pmos w=200u l=4u ng=16 m=1
XM3 LT VBPC TL VDD sg13_hv_pmos w=40u l=0.8u ng=4 m=1
XM4 GP VBPC TR VDD sg13_hv_pmos w=40u l=0.8u ng=4 m=1
XM5 LB VABP LT VDD sg13_hv_pmos w=34u l=1u ng=2 m=1
XM6 LT VABN LB VSS sg13_hv_nmos w=7u l=4u ng=1 m=1
XM7 LB VBNC BL VSS sg13_hv_nmos w=60u l=0.6u ng=4 m=1
XM8 GN VBNC BR VSS sg13_hv_nmos w=60u l=0.6u ng=4 m=1
XM9 BL LB SL VSS sg13_hv_nmos w=200u l=1.6u ng=16
+ m=1
XM10 BR LB SR VSS sg13_hv_nmos w=200u l=1.6u ng=16 m=1
XR1 SL VSS VSS rppd w=16u l=246u m=1 b=0
XR2 SR VSS VSS rppd w=16u l=246u m=1 b=0
XM11 VBNC VBNC YB VSS sg13_hv_nmos w=15u l=0.6u ng=1 m=1
XR5 YB SL VSS rppd w=1u l=190u m=1 b=0
XR6 YB SR VSS rppd w=1u l=190u m=1 b=0
CW1 LT VSS 20f m=1
.ends

.subckt output_stage VDD VSS GP GN OUT
XM3 OUT GP VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20 m=1
XM4 OUT GN VSS VSS sg13_hv_nmos w=60u l=0.6u ng=8 m=1
.ends

.subckt test_mux VDD VSS TM1 TM0 P_ENABLE NORMAL
XM1 NORMAL TM1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

.subckt chopper_in VDD VSS SIG TAP OUT IP IM PH1 NORMAL
XM1 SIG PH1 IP VSS sg13_hv_nmos w=24u l=0.6u ng=2 m=1
XM5 TAP PH1 IM VSS sg13_hv_nmos w=24u l=0.6u ng=2 m=1
.ends

.subckt chop_clock VDD VSS CHOP CLK PH1
XM1 PH1 CHOP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends

.subckt gain_network INP INN REF OUT TAP IP VSS
XR1_1 INN net1 VSS rppd w=4e-6 l=154e-6 m=1 b=0
XR1_2 net1 TAP VSS rppd w=4e-6 l=154e-6 m=1 b=0
XR2_2 net2 OUT VSS rppd w=4e-6 l=154e-6 m=1 b=0
XR2_1 TAP net2 VSS rppd w=4e-6 l=154e-6 m=1 b=0
XR3_1 INP IP VSS rppd w=4e-6 l=154e-6 m=1 b=0
XR4_1 IP REF VSS rppd w=4e-6 l=154e-6 m=1 b=0
.ends
