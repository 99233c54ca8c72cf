* duiker_vref: replica branch, centred 32-tap string, PMOS tap switches, XOR lower bias (as=0: kit junction areas)
.subckt duiker_vref vdd vss nb
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ vrefp vrefn lop lon pb vcml

* string, m = 4: 50 uA through 4 R_L in all
* unit = R_L/16 (a load half, eight times as wide); the ends are 16.5 units
* so the taps centre on VDD - dV/2
XRtop0 vdd top1 vss rppd w=16u l=6.1u
XRtop1 top1 top2 vss rppd w=16u l=6.1u
XRtop2 top2 top3 vss rppd w=16u l=6.1u
XRtop3 top3 top4 vss rppd w=16u l=6.1u
XRtop4 top4 top5 vss rppd w=16u l=6.1u
XRtop5 top5 top6 vss rppd w=16u l=6.1u
XRtop6 top6 top7 vss rppd w=16u l=6.1u
XRtop7 top7 top8 vss rppd w=16u l=6.1u
XRtop8 top8 top9 vss rppd w=16u l=6.1u
XRtop9 top9 top10 vss rppd w=16u l=6.1u
XRtop10 top10 top11 vss rppd w=16u l=6.1u
XRtop11 top11 top12 vss rppd w=16u l=6.1u
XRtop12 top12 top13 vss rppd w=16u l=6.1u
XRtop13 top13 top14 vss rppd w=16u l=6.1u
XRtop14 top14 top15 vss rppd w=16u l=6.1u
XRtop15 top15 top16 vss rppd w=16u l=6.1u
XRtoph1 top16 t0 vss rppd w=16u l=6.1u
XRtoph2 top16 t0 vss rppd w=16u l=6.1u
XRs0 t0 t1 vss rppd w=16u l=6.1u
XRs1 t1 t2 vss rppd w=16u l=6.1u
XRs2 t2 t3 vss rppd w=16u l=6.1u
XRs3 t3 t4 vss rppd w=16u l=6.1u
XRs4 t4 t5 vss rppd w=16u l=6.1u
XRs5 t5 t6 vss rppd w=16u l=6.1u
XRs6 t6 t7 vss rppd w=16u l=6.1u
XRs7 t7 t8 vss rppd w=16u l=6.1u
XRs8 t8 t9 vss rppd w=16u l=6.1u
XRs9 t9 t10 vss rppd w=16u l=6.1u
XRs10 t10 t11 vss rppd w=16u l=6.1u
XRs11 t11 t12 vss rppd w=16u l=6.1u
XRs12 t12 t13 vss rppd w=16u l=6.1u
XRs13 t13 t14 vss rppd w=16u l=6.1u
XRs14 t14 t15 vss rppd w=16u l=6.1u
XRs15 t15 t16 vss rppd w=16u l=6.1u
XRs16 t16 t17 vss rppd w=16u l=6.1u
XRs17 t17 t18 vss rppd w=16u l=6.1u
XRs18 t18 t19 vss rppd w=16u l=6.1u
XRs19 t19 t20 vss rppd w=16u l=6.1u
XRs20 t20 t21 vss rppd w=16u l=6.1u
XRs21 t21 t22 vss rppd w=16u l=6.1u
XRs22 t22 t23 vss rppd w=16u l=6.1u
XRs23 t23 t24 vss rppd w=16u l=6.1u
XRs24 t24 t25 vss rppd w=16u l=6.1u
XRs25 t25 t26 vss rppd w=16u l=6.1u
XRs26 t26 t27 vss rppd w=16u l=6.1u
XRs27 t27 t28 vss rppd w=16u l=6.1u
XRs28 t28 t29 vss rppd w=16u l=6.1u
XRs29 t29 t30 vss rppd w=16u l=6.1u
XRs30 t30 t31 vss rppd w=16u l=6.1u
XRbot0 t31 bot1 vss rppd w=16u l=6.1u
XRbot1 bot1 bot2 vss rppd w=16u l=6.1u
XRbot2 bot2 bot3 vss rppd w=16u l=6.1u
XRbot3 bot3 bot4 vss rppd w=16u l=6.1u
XRbot4 bot4 bot5 vss rppd w=16u l=6.1u
XRbot5 bot5 bot6 vss rppd w=16u l=6.1u
XRbot6 bot6 bot7 vss rppd w=16u l=6.1u
XRbot7 bot7 bot8 vss rppd w=16u l=6.1u
XRbot8 bot8 bot9 vss rppd w=16u l=6.1u
XRbot9 bot9 bot10 vss rppd w=16u l=6.1u
XRbot10 bot10 bot11 vss rppd w=16u l=6.1u
XRbot11 bot11 bot12 vss rppd w=16u l=6.1u
XRbot12 bot12 bot13 vss rppd w=16u l=6.1u
XRbot13 bot13 bot14 vss rppd w=16u l=6.1u
XRbot14 bot14 bot15 vss rppd w=16u l=6.1u
XRbot15 bot15 bot16 vss rppd w=16u l=6.1u
XRboth1 bot16 rbot vss rppd w=16u l=6.1u
XRboth2 bot16 rbot vss rppd w=16u l=6.1u

* replica: the XOR's lower pair at half a cell's width on the same coupled inputs,
* drains joined under one upper device at the top of the upper inputs' swing;
* the same gate waveforms put its tail at the XOR tail's voltage
XMU rbot vdd rmid vss sg13_lv_nmos w=4u l=0.13u ng=2
XML1 rmid lop rtail vss sg13_lv_nmos w=4u l=0.13u ng=2
XML2 rmid lon rtail vss sg13_lv_nmos w=4u l=0.13u ng=2
* tail: 4 of the XOR's long-L units, half a cell's
XMT rtail nb vss vss sg13_lv_nmos w=6u l=1u ng=4

* lower common mode for the detector: a lower device's Vgs at its on-state density
* plus 0.15 V, so the XOR tails keep about 0.2 V at every corner
XMB vdd pb vcml_bias vdd sg13_lv_pmos w=2u l=0.5u
XMBd vcml_bias vcml_bias vcml_source vss sg13_lv_nmos w=1u l=0.13u
XRB vcml_source vss vss rppd w=0.5u l=22.8u
XRBf vcml_bias vcml vss rppd w=0.5u l=10u

* tap switches: code k closes t(i) to vrefp and t(31-i) to vrefn
* i = 15 - k below k = 16, 47 - k from it
XSP0 vrefp selb0 t15 vdd sg13_lv_pmos w=1u l=0.13u
XSN0 vrefn selb0 t16 vdd sg13_lv_pmos w=1u l=0.13u
XSP1 vrefp selb1 t14 vdd sg13_lv_pmos w=1u l=0.13u
XSN1 vrefn selb1 t17 vdd sg13_lv_pmos w=1u l=0.13u
XSP2 vrefp selb2 t13 vdd sg13_lv_pmos w=1u l=0.13u
XSN2 vrefn selb2 t18 vdd sg13_lv_pmos w=1u l=0.13u
XSP3 vrefp selb3 t12 vdd sg13_lv_pmos w=1u l=0.13u
XSN3 vrefn selb3 t19 vdd sg13_lv_pmos w=1u l=0.13u
XSP4 vrefp selb4 t11 vdd sg13_lv_pmos w=1u l=0.13u
XSN4 vrefn selb4 t20 vdd sg13_lv_pmos w=1u l=0.13u
XSP5 vrefp selb5 t10 vdd sg13_lv_pmos w=1u l=0.13u
XSN5 vrefn selb5 t21 vdd sg13_lv_pmos w=1u l=0.13u
XSP6 vrefp selb6 t9 vdd sg13_lv_pmos w=1u l=0.13u
XSN6 vrefn selb6 t22 vdd sg13_lv_pmos w=1u l=0.13u
XSP7 vrefp selb7 t8 vdd sg13_lv_pmos w=1u l=0.13u
XSN7 vrefn selb7 t23 vdd sg13_lv_pmos w=1u l=0.13u
XSP8 vrefp selb8 t7 vdd sg13_lv_pmos w=1u l=0.13u
XSN8 vrefn selb8 t24 vdd sg13_lv_pmos w=1u l=0.13u
XSP9 vrefp selb9 t6 vdd sg13_lv_pmos w=1u l=0.13u
XSN9 vrefn selb9 t25 vdd sg13_lv_pmos w=1u l=0.13u
XSP10 vrefp selb10 t5 vdd sg13_lv_pmos w=1u l=0.13u
XSN10 vrefn selb10 t26 vdd sg13_lv_pmos w=1u l=0.13u
XSP11 vrefp selb11 t4 vdd sg13_lv_pmos w=1u l=0.13u
XSN11 vrefn selb11 t27 vdd sg13_lv_pmos w=1u l=0.13u
XSP12 vrefp selb12 t3 vdd sg13_lv_pmos w=1u l=0.13u
XSN12 vrefn selb12 t28 vdd sg13_lv_pmos w=1u l=0.13u
XSP13 vrefp selb13 t2 vdd sg13_lv_pmos w=1u l=0.13u
XSN13 vrefn selb13 t29 vdd sg13_lv_pmos w=1u l=0.13u
XSP14 vrefp selb14 t1 vdd sg13_lv_pmos w=1u l=0.13u
XSN14 vrefn selb14 t30 vdd sg13_lv_pmos w=1u l=0.13u
XSP15 vrefp selb15 t0 vdd sg13_lv_pmos w=1u l=0.13u
XSN15 vrefn selb15 t31 vdd sg13_lv_pmos w=1u l=0.13u
XSP16 vrefp selb16 t31 vdd sg13_lv_pmos w=1u l=0.13u
XSN16 vrefn selb16 t0 vdd sg13_lv_pmos w=1u l=0.13u
XSP17 vrefp selb17 t30 vdd sg13_lv_pmos w=1u l=0.13u
XSN17 vrefn selb17 t1 vdd sg13_lv_pmos w=1u l=0.13u
XSP18 vrefp selb18 t29 vdd sg13_lv_pmos w=1u l=0.13u
XSN18 vrefn selb18 t2 vdd sg13_lv_pmos w=1u l=0.13u
XSP19 vrefp selb19 t28 vdd sg13_lv_pmos w=1u l=0.13u
XSN19 vrefn selb19 t3 vdd sg13_lv_pmos w=1u l=0.13u
XSP20 vrefp selb20 t27 vdd sg13_lv_pmos w=1u l=0.13u
XSN20 vrefn selb20 t4 vdd sg13_lv_pmos w=1u l=0.13u
XSP21 vrefp selb21 t26 vdd sg13_lv_pmos w=1u l=0.13u
XSN21 vrefn selb21 t5 vdd sg13_lv_pmos w=1u l=0.13u
XSP22 vrefp selb22 t25 vdd sg13_lv_pmos w=1u l=0.13u
XSN22 vrefn selb22 t6 vdd sg13_lv_pmos w=1u l=0.13u
XSP23 vrefp selb23 t24 vdd sg13_lv_pmos w=1u l=0.13u
XSN23 vrefn selb23 t7 vdd sg13_lv_pmos w=1u l=0.13u
XSP24 vrefp selb24 t23 vdd sg13_lv_pmos w=1u l=0.13u
XSN24 vrefn selb24 t8 vdd sg13_lv_pmos w=1u l=0.13u
XSP25 vrefp selb25 t22 vdd sg13_lv_pmos w=1u l=0.13u
XSN25 vrefn selb25 t9 vdd sg13_lv_pmos w=1u l=0.13u
XSP26 vrefp selb26 t21 vdd sg13_lv_pmos w=1u l=0.13u
XSN26 vrefn selb26 t10 vdd sg13_lv_pmos w=1u l=0.13u
XSP27 vrefp selb27 t20 vdd sg13_lv_pmos w=1u l=0.13u
XSN27 vrefn selb27 t11 vdd sg13_lv_pmos w=1u l=0.13u
XSP28 vrefp selb28 t19 vdd sg13_lv_pmos w=1u l=0.13u
XSN28 vrefn selb28 t12 vdd sg13_lv_pmos w=1u l=0.13u
XSP29 vrefp selb29 t18 vdd sg13_lv_pmos w=1u l=0.13u
XSN29 vrefn selb29 t13 vdd sg13_lv_pmos w=1u l=0.13u
XSP30 vrefp selb30 t17 vdd sg13_lv_pmos w=1u l=0.13u
XSN30 vrefn selb30 t14 vdd sg13_lv_pmos w=1u l=0.13u
XSP31 vrefp selb31 t16 vdd sg13_lv_pmos w=1u l=0.13u
XSN31 vrefn selb31 t15 vdd sg13_lv_pmos w=1u l=0.13u

* the detector's last capacitance and return
XCp vrefp vdd cap_cmim w=25.8u l=25.8u
XCn vrefn vdd cap_cmim w=25.8u l=25.8u
.ends duiker_vref
