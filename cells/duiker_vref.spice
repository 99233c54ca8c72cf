* duiker_vref: centred 32-tap string on the detector's replica, PMOS tap switches
.subckt duiker_vref vdd vss
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ vrefp vrefn rep

* String units are R_L/16 (a load half, eight times as wide) and carry 50 uA, a quarter
* of the two XOR tails, so 64 units span dV. The top takes 40.5 units so the taps centre on
* the XOR loads' common mode, bleeds included (VDD less R_L times 175 uA).
* top
XRtop0 vdd top1 vss rppd w=16u l=4.875u
XRtop1 top1 top2 vss rppd w=16u l=4.875u
XRtop2 top2 top3 vss rppd w=16u l=4.875u
XRtop3 top3 top4 vss rppd w=16u l=4.875u
XRtop4 top4 top5 vss rppd w=16u l=4.875u
XRtop5 top5 top6 vss rppd w=16u l=4.875u
XRtop6 top6 top7 vss rppd w=16u l=4.875u
XRtop7 top7 top8 vss rppd w=16u l=4.875u
XRtop8 top8 top9 vss rppd w=16u l=4.875u
XRtop9 top9 top10 vss rppd w=16u l=4.875u
XRtop10 top10 top11 vss rppd w=16u l=4.875u
XRtop11 top11 top12 vss rppd w=16u l=4.875u
XRtop12 top12 top13 vss rppd w=16u l=4.875u
XRtop13 top13 top14 vss rppd w=16u l=4.875u
XRtop14 top14 top15 vss rppd w=16u l=4.875u
XRtop15 top15 top16 vss rppd w=16u l=4.875u
XRtop16 top16 top17 vss rppd w=16u l=4.875u
XRtop17 top17 top18 vss rppd w=16u l=4.875u
XRtop18 top18 top19 vss rppd w=16u l=4.875u
XRtop19 top19 top20 vss rppd w=16u l=4.875u
XRtop20 top20 top21 vss rppd w=16u l=4.875u
XRtop21 top21 top22 vss rppd w=16u l=4.875u
XRtop22 top22 top23 vss rppd w=16u l=4.875u
XRtop23 top23 top24 vss rppd w=16u l=4.875u
XRtop24 top24 top25 vss rppd w=16u l=4.875u
XRtop25 top25 top26 vss rppd w=16u l=4.875u
XRtop26 top26 top27 vss rppd w=16u l=4.875u
XRtop27 top27 top28 vss rppd w=16u l=4.875u
XRtop28 top28 top29 vss rppd w=16u l=4.875u
XRtop29 top29 top30 vss rppd w=16u l=4.875u
XRtop30 top30 top31 vss rppd w=16u l=4.875u
XRtop31 top31 top32 vss rppd w=16u l=4.875u
XRtop32 top32 top33 vss rppd w=16u l=4.875u
XRtop33 top33 top34 vss rppd w=16u l=4.875u
XRtop34 top34 top35 vss rppd w=16u l=4.875u
XRtop35 top35 top36 vss rppd w=16u l=4.875u
XRtop36 top36 top37 vss rppd w=16u l=4.875u
XRtop37 top37 top38 vss rppd w=16u l=4.875u
XRtop38 top38 top39 vss rppd w=16u l=4.875u
XRtop39 top39 top40 vss rppd w=16u l=4.875u
XRtoph1 top40 t0 vss rppd w=16u l=4.875u
XRtoph2 top40 t0 vss rppd w=16u l=4.875u

* taps; the last one (rep) takes the replica branch of duiker_det
XRs0 t0 t1 vss rppd w=16u l=4.875u
XRs1 t1 t2 vss rppd w=16u l=4.875u
XRs2 t2 t3 vss rppd w=16u l=4.875u
XRs3 t3 t4 vss rppd w=16u l=4.875u
XRs4 t4 t5 vss rppd w=16u l=4.875u
XRs5 t5 t6 vss rppd w=16u l=4.875u
XRs6 t6 t7 vss rppd w=16u l=4.875u
XRs7 t7 t8 vss rppd w=16u l=4.875u
XRs8 t8 t9 vss rppd w=16u l=4.875u
XRs9 t9 t10 vss rppd w=16u l=4.875u
XRs10 t10 t11 vss rppd w=16u l=4.875u
XRs11 t11 t12 vss rppd w=16u l=4.875u
XRs12 t12 t13 vss rppd w=16u l=4.875u
XRs13 t13 t14 vss rppd w=16u l=4.875u
XRs14 t14 t15 vss rppd w=16u l=4.875u
XRs15 t15 t16 vss rppd w=16u l=4.875u
XRs16 t16 t17 vss rppd w=16u l=4.875u
XRs17 t17 t18 vss rppd w=16u l=4.875u
XRs18 t18 t19 vss rppd w=16u l=4.875u
XRs19 t19 t20 vss rppd w=16u l=4.875u
XRs20 t20 t21 vss rppd w=16u l=4.875u
XRs21 t21 t22 vss rppd w=16u l=4.875u
XRs22 t22 t23 vss rppd w=16u l=4.875u
XRs23 t23 t24 vss rppd w=16u l=4.875u
XRs24 t24 t25 vss rppd w=16u l=4.875u
XRs25 t25 t26 vss rppd w=16u l=4.875u
XRs26 t26 t27 vss rppd w=16u l=4.875u
XRs27 t27 t28 vss rppd w=16u l=4.875u
XRs28 t28 t29 vss rppd w=16u l=4.875u
XRs29 t29 t30 vss rppd w=16u l=4.875u
XRs30 t30 rep vss rppd w=16u l=4.875u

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
XSN15 vrefn selb15 rep vdd sg13_lv_pmos w=1u l=0.13u
XSP16 vrefp selb16 rep vdd sg13_lv_pmos w=1u l=0.13u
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

* the detector's last capacitance (its C2) and return
XCp vrefp vdd cap_cmim w=18.2u l=18.2u
XCn vrefn vdd cap_cmim w=18.2u l=18.2u
.ends duiker_vref
