transient: power-up, then gain-10 steps at input common mode 0, VDD/2 and VDD
.param chopped=0 tw=10u
.include transient_body.spice
.end
