noise: input-referred noise density of the gain-10 configuration by .noise, inputs and REF at mid-supply
.include span_probe.spice

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5
ibias_ref VDD IBIAS 10u
rbias_ref VDD IBIAS 10meg
vrefsrc ref_raw 0 {vdd/2}
rref ref_raw REF 10

vinp_src inp_raw 0 dc {vdd/2} ac 1
vinn_src inn_raw 0 dc {vdd/2}
rinp inp_raw INP 10
rinn inn_raw INN 10

rtm1 TM1 0 1k
rtm0 TM0 0 1k
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

rchop CHOP 0 1k
rclk CLK 0 1k
xdut VDD 0 INP INN REF OUT IBIAS TM1 TM0 ATEST CHOP CLK span_probe
cload OUT 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain from INP to OUT on the same grid as the noise
ac dec 20 1 10meg
let gain = v(OUT)
wrdata noise_gain.dat gain

* output density, and ngspice's own input-referred density as a cross-check
noise v(OUT) vinp_src dec 20 1 10meg
* noise leaves its integrated plot current, so the densities are taken from noise1 by name
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum

* each device's part at 1 kHz and 10 Hz
* print writes to a file, because signoff takes every name = number line of the log as a figure
noise v(OUT) vinp_src dec 1 1k 1k 1
print all > noise_parts_1k.txt
noise v(OUT) vinp_src dec 1 10 10 1
print all > noise_parts_10.txt
.endc
.end
