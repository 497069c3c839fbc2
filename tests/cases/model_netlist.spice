* cut from an extracted input_stage, with the pair and replica tail devices only
.subckt input_stage VDD VSS IP IM TL TR BL BR VBN VBP VBPC VBNC ITN ITP P_ENABLE P_DISABLE
X2 snr VBN VSS VSS sg13_hv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=6u pre_layout=0
X7 sn IM TL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X8 snr IM nrep VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X48 VSS VBN snr VSS sg13_hv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=6u pre_layout=0
X61 sn IP TR VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X99 TR IP sn VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X5 VSS a sn VSS sg13_hv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=6u pre_layout=0
Cw97 TR snr 3.61986e-15
.ends input_stage
