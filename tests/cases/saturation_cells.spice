* summing_stage cut to its sources, cascodes and floating source, as xschem writes it
.subckt summing_stage VDD VSS TL TR BL BR VBP1 VBPC VBNC VABP VABN GP GN
XR3 VDD TSL VSS rppd w=8u l=123u m=1 b=0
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
.ends
