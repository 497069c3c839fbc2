tm_levels: decoded levels of test_mux at each test-mode code, with driven and open pins
.param dwell=20u edge=10n ib=10u
.csparam dwell={dwell}
.csparam ib={ib}
.csparam steps=11

vsupply vdd_raw 0 {vdd}
rsupply vdd_raw VDD 0.5

* tester drivers, 1 kOhm with 10 ns edges, each behind a switch that leaves its pin open
* steps 1 to 11: 00 01 11 10 00 11, 01 with TM1 open, 11, 10 with TM0 open, 11, 00 with both open
vtm1 tm1_drive 0 pwl(0 0 {2*dwell} 0 {2*dwell+edge} {vdd} {4*dwell} {vdd} {4*dwell+edge} 0 {5*dwell} 0 {5*dwell+edge} {vdd})
vtm0 tm0_drive 0 pwl(0 0 {dwell} 0 {dwell+edge} {vdd} {3*dwell} {vdd} {3*dwell+edge} 0 {5*dwell} 0 {5*dwell+edge} {vdd})
ven1 tm1_enable 0 pwl(0 1 {6*dwell} 1 {6*dwell+edge} 0 {7*dwell} 0 {7*dwell+edge} 1 {10*dwell} 1 {10*dwell+edge} 0)
ven0 tm0_enable 0 pwl(0 1 {8*dwell} 1 {8*dwell+edge} 0 {9*dwell} 0 {9*dwell+edge} 1 {10*dwell} 1 {10*dwell+edge} 0)
rtm1 tm1_drive tm1_switch 1k
rtm0 tm0_drive tm0_switch 1k
stm1 tm1_switch TM1 tm1_enable 0 tristate
stm0 tm0_switch TM0 tm0_enable 0 tristate
.model tristate sw vt=0.5 vh=0.1 ron=1 roff=1e12
* bond pad and package of a pin left open on the board
cpad1 TM1 0 2p
cpad0 TM0 0 2p

* gain network, with OUT and INN apart so that IM shows which node it is switched to
vout_src out_raw 0 {0.75*vdd}
rout out_raw OUT 50
cload OUT 0 20p
vinn_src inn_raw 0 {0.25*vdd}
rinn inn_raw INN 10
vinp_src inp_raw 0 {vdd/2}
rinp inp_raw INP 10
vref_src ref_raw 0 {vdd/2}
rref ref_raw REF 10
xnetwork INP INN REF OUT TAP SIG 0 gain_network

* chopper in its straight phase, with the chopper pins as a tester leaves them
rchop CHOP 0 1k
rclk CLK 0 1k
xclock VDD 0 CHOP CLK PH1 PH1B PH2 chop_clock
xchopper VDD 0 SIG TAP OUT IP IM PH1 PH2 NORMAL NORMAL_B chopper_in

* op-amp inputs on IP and IM: main and replica pairs, n and p
xip_n1 0 IP 0 0 sg13_hv_nmos w=14.5u l=8.3u ng=2
xip_n2 0 IP 0 0 sg13_hv_nmos w=14.5u l=8.3u ng=2
xip_p1 VDD IP VDD VDD sg13_hv_pmos w=26u l=4u ng=2
xip_p2 VDD IP VDD VDD sg13_hv_pmos w=26u l=4u ng=2
xim_n1 0 IM 0 0 sg13_hv_nmos w=14.5u l=8.3u ng=2
xim_n2 0 IM 0 0 sg13_hv_nmos w=14.5u l=8.3u ng=2
xim_p1 VDD IM VDD VDD sg13_hv_pmos w=26u l=4u ng=2
xim_p2 VDD IM VDD VDD sg13_hv_pmos w=26u l=4u ng=2

* tail bias lines ahead of the switches, from 10 uA diodes as in the bias block
ibn VDD VBN_IN {ib}
xbn_diode VBN_IN VBN_IN 0 0 sg13_hv_nmos w=18u l=6u ng=2
ibp VBP_IN 0 {ib}
xbp_diode VBP_IN VBP_IN VDD VDD sg13_hv_pmos w=40u l=4u ng=4

* tail gates behind the switches: main tail, replica tail and test copy of each side
xtail_n1 0 VBN_TAIL 0 0 sg13_hv_nmos w=18u l=6u ng=2
xtail_n2 0 VBN_TAIL 0 0 sg13_hv_nmos w=18u l=6u ng=2
xtail_n3 0 VBN_TAIL 0 0 sg13_hv_nmos w=18u l=6u ng=2
xtail_p1 VDD VBP_TAIL VDD VDD sg13_hv_pmos w=40u l=4u ng=4
xtail_p2 VDD VBP_TAIL VDD VDD sg13_hv_pmos w=40u l=4u ng=4
xtail_p3 VDD VBP_TAIL VDD VDD sg13_hv_pmos w=40u l=4u ng=4

* test copies: the IB unit takes its gate ahead of the tail switch, so each ATEST path is read
* on its own, and the three 3:1 units are off as their comparison node is in this state
xcopy_n ITN VBN_IN 0 0 sg13_hv_nmos w=18u l=6u ng=2
xcopy_n1 ITN 0 0 0 sg13_hv_nmos w=18u l=6u ng=2
xcopy_n2 ITN 0 0 0 sg13_hv_nmos w=18u l=6u ng=2
xcopy_n3 ITN 0 0 0 sg13_hv_nmos w=18u l=6u ng=2
xcopy_p ITP VBP_IN VDD VDD sg13_hv_pmos w=40u l=4u ng=4
xcopy_p1 ITP VDD VDD VDD sg13_hv_pmos w=40u l=4u ng=4
xcopy_p2 ITP VDD VDD VDD sg13_hv_pmos w=40u l=4u ng=4
xcopy_p3 ITP VDD VDD VDD sg13_hv_pmos w=40u l=4u ng=4

* p-pair well switches of input_stage
xwell_off VDD P_DISABLE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xwell_on VDD P_ENABLE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* tester holds ATEST near mid-supply
vatest atest_raw 0 {vdd/2}
ratest atest_raw ATEST 100

* wire loads as in span_amp
cwire_sig SIG 0 30f
cwire_ip IP 0 40f
cwire_im IM 0 40f
cwire_tap TAP 0 30f
cwire_out OUT 0 100f

xdut VDD 0 TM1 TM0 VBN_IN VBP_IN VBN_TAIL VBP_TAIL ITN ITP ATEST P_ENABLE P_DISABLE NORMAL NORMAL_B test_mux

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tm1_drive) v(tm0_drive) v(tm1_enable) v(tm0_enable) v(TM1) v(TM0) v(IM) v(TAP) v(OUT) v(INN)
+ v(VDD) v(VBN_IN) v(VBN_TAIL) v(VBP_IN) v(VBP_TAIL) i(vatest)
let stop = steps*dwell
tran 200n $&stop
let iatest = -i(vatest)
wrdata tm_levels.dat tm1_drive tm0_drive tm1_enable tm0_enable tm1 tm0 im tap out inn vdd
+ vbn_in vbn_tail vbp_in vbp_tail iatest
echo "dwell steps ib" > tm_steps.dat
echo "$&dwell $&steps $&ib" >> tm_steps.dat
.endc
.end
