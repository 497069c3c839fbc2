* cut from an extracted input_stage with its main and replica pairs only, and two test_mux switches on IM
.subckt input_stage VDD VSS IP IM TL TR BL BR VBN VBP VBPC VBNC ITN ITP P_ENABLE P_DISABLE
X7 sn IM TL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X8 snr IM nrep VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X18 spr IP prep wp sg13_hv_pmos ad=3.23p pd=17.38u as=5.78p ps=34.68u w=17u l=3u pre_layout=0
X29 sp IM BL wp sg13_hv_pmos ad=3.23p pd=17.38u as=3.23p ps=17.38u w=17u l=3u pre_layout=0
X33 BL IM sp wp sg13_hv_pmos ad=3.23p pd=17.38u as=3.23p ps=17.38u w=17u l=3u pre_layout=0
X61 sn IP TR VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X71 sp IP BR wp sg13_hv_pmos ad=3.23p pd=17.38u as=5.78p ps=34.68u w=17u l=3u pre_layout=0
X75 BR IP sp wp sg13_hv_pmos ad=5.78p pd=34.68u as=3.23p ps=17.38u w=17u l=3u pre_layout=0
X80 TL IM sn VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X86 nrep IM snr VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X99 TR IP sn VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
.ends input_stage
.subckt test_mux VDD VSS TM1 TM0 TAP OUT IM VBN_IN VBP_IN VBN_TAIL VBP_TAIL ITN ITP ATEST P_ENABLE P_DISABLE
XM43 IM normal TAP VSS sg13_hv_nmos w=24u l=0.6u ng=2 m=1
XM44 IM normal_b TAP VDD sg13_hv_pmos w=48u l=0.5u ng=4 m=1
.ends test_mux
