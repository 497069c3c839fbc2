* an inverter and a switch in two levels, with kit resistors whose bodies sit at either rail
.subckt inverter VDD VSS A Y
XM1 Y A VDD VDD sg13_hv_pmos w=2u l=0.5u
XM2 Y A VSS VSS sg13_hv_nmos w=1u
+ l=0.6u
XR2 Y A VDD rppd w=1u l=10u
.ends inverter

.subckt cell VDD VSS IN OUT
xinv VDD VSS IN mid inverter
XM3 OUT mid float VSS sg13_hv_nmos w=1u l=0.6u
XR1 OUT VSS VSS rppd w=1u l=10u
.ends cell
