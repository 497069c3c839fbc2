model_pair: drain current of the n and p pair devices against gate voltage, at their mid-rail bias
.include @header@

@n_devices@
vn_drain n_drain 0 @n_drain@
vn_gate n_gate 0 @n_source@
vn_source n_source 0 @n_source@
vn_bulk n_bulk 0 @n_bulk@

@p_devices@
vp_drain p_drain 0 @p_drain@
vp_gate p_gate 0 @p_source@
vp_source p_source 0 @p_source@
vp_bulk p_bulk 0 @p_bulk@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vn_gate @n_source@ @n_gate_end@ 0.005
let vgs = v(n_gate) - @n_source@
let id = -i(vn_drain)
wrdata pair_n.dat vgs id

dc vp_gate @p_source@ @p_gate_end@ -0.005
let vgs = @p_source@ - v(p_gate)
let id = i(vp_drain)
wrdata pair_p.dat vgs id
.endc
.end
