* rppd and rhigh cut to their mismatch lines, in the form of the kit's library
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0
.model res_rhigh r3_cmc
+smm_rsh=5  ; relative standard deviation for rsh [%]
+smm_w=0.01 ; absolute standard deviation for w [um]
+smm_l=0.01 ; absolute standard deviation for l [um]
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
