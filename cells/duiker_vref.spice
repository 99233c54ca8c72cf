* duiker_vref: 32-tap string across the detector's replica, PMOS tap switches
.subckt duiker_vref vdd vss
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ vrefp vrefn repp repn

* 31 units between the replica's outputs, taps t0 (repp) to t31 (repn)
* The string loads the replica's 2.7 kohm a side, so vref(15) is about 0.72 of the
* replica's open output. The unit sets that share, which puts the span at the detector's
* slope at typ; the share holds at every corner because both are rppd.
XRs0 repp t1 vss rppd w=2u l=3.13u
XRs1 t1 t2 vss rppd w=2u l=3.13u
XRs2 t2 t3 vss rppd w=2u l=3.13u
XRs3 t3 t4 vss rppd w=2u l=3.13u
XRs4 t4 t5 vss rppd w=2u l=3.13u
XRs5 t5 t6 vss rppd w=2u l=3.13u
XRs6 t6 t7 vss rppd w=2u l=3.13u
XRs7 t7 t8 vss rppd w=2u l=3.13u
XRs8 t8 t9 vss rppd w=2u l=3.13u
XRs9 t9 t10 vss rppd w=2u l=3.13u
XRs10 t10 t11 vss rppd w=2u l=3.13u
XRs11 t11 t12 vss rppd w=2u l=3.13u
XRs12 t12 t13 vss rppd w=2u l=3.13u
XRs13 t13 t14 vss rppd w=2u l=3.13u
XRs14 t14 t15 vss rppd w=2u l=3.13u
XRs15 t15 t16 vss rppd w=2u l=3.13u
XRs16 t16 t17 vss rppd w=2u l=3.13u
XRs17 t17 t18 vss rppd w=2u l=3.13u
XRs18 t18 t19 vss rppd w=2u l=3.13u
XRs19 t19 t20 vss rppd w=2u l=3.13u
XRs20 t20 t21 vss rppd w=2u l=3.13u
XRs21 t21 t22 vss rppd w=2u l=3.13u
XRs22 t22 t23 vss rppd w=2u l=3.13u
XRs23 t23 t24 vss rppd w=2u l=3.13u
XRs24 t24 t25 vss rppd w=2u l=3.13u
XRs25 t25 t26 vss rppd w=2u l=3.13u
XRs26 t26 t27 vss rppd w=2u l=3.13u
XRs27 t27 t28 vss rppd w=2u l=3.13u
XRs28 t28 t29 vss rppd w=2u l=3.13u
XRs29 t29 t30 vss rppd w=2u l=3.13u
XRs30 t30 repn vss rppd w=2u l=3.13u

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
XSP15 vrefp selb15 repp vdd sg13_lv_pmos w=1u l=0.13u
XSN15 vrefn selb15 repn vdd sg13_lv_pmos w=1u l=0.13u
XSP16 vrefp selb16 repn vdd sg13_lv_pmos w=1u l=0.13u
XSN16 vrefn selb16 repp vdd sg13_lv_pmos w=1u l=0.13u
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
