* two resistor cards cut to their mismatch lines, in the layout of the kit's library, figures typed for the tests
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 b=0 m=1
.model res_rhigh r3_cmc
+smm_rsh=5 ; sheet, percent um
+smm_w=0.01
+smm_l=0.01
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; sheet, percent um
+smm_w=0.01
+smm_l=0.01
.ends rppd
