* run at ss, 3.3 V, 125 C, res wcs, cap wcs, hbt wcs
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp 125.0
.param vdd=2.7
.include cells.spice
rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_probe
.param vdd=3.3
