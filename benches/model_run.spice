model_run: GmT of the compiled Verilog-A model over the op-amp input common mode and its chopped offset at mid-rail, gain-10 configuration
.include @parameters@
.include @root@/model/span_amp_model.spice

vsupply VDD 0 @vdd@
vrefsrc ref_raw 0 @half@
rref ref_raw REF 10

vcm_src cm 0 0
vinp_ac inp_raw cm dc 0 ac 0
vinn_ac inn_raw cm dc 0 ac 0 180
rinp inp_raw INP 10
rinn inn_raw INN 10

vchop CHOP 0 0
vclk CLK 0 0
xdut VDD 0 INP INN REF OUT CHOP CLK span_amp_model
cload OUT 0 20p

.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd@
let half = @half@
let first = (11*0.05 - half)/10
let last = (11*(supply - 0.05) - half)/10 + 0.001
let step = 11*0.025/10
dc vcm_src $&first $&last $&step
let vin = v(cm)
let vcm = (v(xdut.IP) + v(xdut.IM))/2
let points = length(vin)
set dcplot = $curplot

* one AC point at 1 kHz for each step, GmT from the summing-node probe over v(ip) - v(im)
setplot const
let points = {$dcplot}.points
let index = 0
alter @vinn_ac[acmag] = 1
echo "vcm gmt" > model_gmt.dat
while index < points
  let vin_now = {$dcplot}.vin[$&index]
  alter vcm_src dc = $&vin_now
  ac lin 1 1k 1k
  let vcm_now = {$dcplot}.vcm[$&index]
  let gmt = real(i(v.xdut.vprobe_sum)/(v(xdut.IP) - v(xdut.IM)))
  echo "$&vcm_now $&gmt" >> model_gmt.dat
  destroy $curplot
  setplot const
  let index = index + 1
end

* OUT - REF at mid-rail with CHOP high, inputs and REF on one level as in the chop bench
alter vcm_src dc = $&half
alter vchop dc = $&supply
op
let out_ref = v(OUT) - v(REF)
wrdata model_offset.dat out_ref
.endc
.end
