* duiker_state: 32 held states, each with its own charge and sense switch, and the buses' power-down clamp (as=0: kit junction areas)
.subckt duiker_state vdd vss vq vc pda
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31

* 74 um square of cap_cmim is 8.2 pF; the switches sit together at the array's edge, so
* each top plate carries its own wire and the buses stay short
* NMOS alone: the PMOS half of a gate is below threshold over the vc window
* charge switch: 0.7u/0.3u, about 20 kohm at 0.5 V at slow_cold where the overdrive nearly
* vanishes (l=0.3u conducts better there than minimum length); wider would load vq, whose
* charge every state shares when it is selected. sense switch: long L, least leakage

XC0 s0 vss cap_cmim w=74u l=74u
XMq0 vq sel0 s0 vss sg13_lv_nmos w=0.7u l=0.3u
XMs0 vc sel0 s0 vss sg13_lv_nmos w=0.3u l=1u

XC1 s1 vss cap_cmim w=74u l=74u
XMq1 vq sel1 s1 vss sg13_lv_nmos w=0.7u l=0.3u
XMs1 vc sel1 s1 vss sg13_lv_nmos w=0.3u l=1u

XC2 s2 vss cap_cmim w=74u l=74u
XMq2 vq sel2 s2 vss sg13_lv_nmos w=0.7u l=0.3u
XMs2 vc sel2 s2 vss sg13_lv_nmos w=0.3u l=1u

XC3 s3 vss cap_cmim w=74u l=74u
XMq3 vq sel3 s3 vss sg13_lv_nmos w=0.7u l=0.3u
XMs3 vc sel3 s3 vss sg13_lv_nmos w=0.3u l=1u

XC4 s4 vss cap_cmim w=74u l=74u
XMq4 vq sel4 s4 vss sg13_lv_nmos w=0.7u l=0.3u
XMs4 vc sel4 s4 vss sg13_lv_nmos w=0.3u l=1u

XC5 s5 vss cap_cmim w=74u l=74u
XMq5 vq sel5 s5 vss sg13_lv_nmos w=0.7u l=0.3u
XMs5 vc sel5 s5 vss sg13_lv_nmos w=0.3u l=1u

XC6 s6 vss cap_cmim w=74u l=74u
XMq6 vq sel6 s6 vss sg13_lv_nmos w=0.7u l=0.3u
XMs6 vc sel6 s6 vss sg13_lv_nmos w=0.3u l=1u

XC7 s7 vss cap_cmim w=74u l=74u
XMq7 vq sel7 s7 vss sg13_lv_nmos w=0.7u l=0.3u
XMs7 vc sel7 s7 vss sg13_lv_nmos w=0.3u l=1u

XC8 s8 vss cap_cmim w=74u l=74u
XMq8 vq sel8 s8 vss sg13_lv_nmos w=0.7u l=0.3u
XMs8 vc sel8 s8 vss sg13_lv_nmos w=0.3u l=1u

XC9 s9 vss cap_cmim w=74u l=74u
XMq9 vq sel9 s9 vss sg13_lv_nmos w=0.7u l=0.3u
XMs9 vc sel9 s9 vss sg13_lv_nmos w=0.3u l=1u

XC10 s10 vss cap_cmim w=74u l=74u
XMq10 vq sel10 s10 vss sg13_lv_nmos w=0.7u l=0.3u
XMs10 vc sel10 s10 vss sg13_lv_nmos w=0.3u l=1u

XC11 s11 vss cap_cmim w=74u l=74u
XMq11 vq sel11 s11 vss sg13_lv_nmos w=0.7u l=0.3u
XMs11 vc sel11 s11 vss sg13_lv_nmos w=0.3u l=1u

XC12 s12 vss cap_cmim w=74u l=74u
XMq12 vq sel12 s12 vss sg13_lv_nmos w=0.7u l=0.3u
XMs12 vc sel12 s12 vss sg13_lv_nmos w=0.3u l=1u

XC13 s13 vss cap_cmim w=74u l=74u
XMq13 vq sel13 s13 vss sg13_lv_nmos w=0.7u l=0.3u
XMs13 vc sel13 s13 vss sg13_lv_nmos w=0.3u l=1u

XC14 s14 vss cap_cmim w=74u l=74u
XMq14 vq sel14 s14 vss sg13_lv_nmos w=0.7u l=0.3u
XMs14 vc sel14 s14 vss sg13_lv_nmos w=0.3u l=1u

XC15 s15 vss cap_cmim w=74u l=74u
XMq15 vq sel15 s15 vss sg13_lv_nmos w=0.7u l=0.3u
XMs15 vc sel15 s15 vss sg13_lv_nmos w=0.3u l=1u

XC16 s16 vss cap_cmim w=74u l=74u
XMq16 vq sel16 s16 vss sg13_lv_nmos w=0.7u l=0.3u
XMs16 vc sel16 s16 vss sg13_lv_nmos w=0.3u l=1u

XC17 s17 vss cap_cmim w=74u l=74u
XMq17 vq sel17 s17 vss sg13_lv_nmos w=0.7u l=0.3u
XMs17 vc sel17 s17 vss sg13_lv_nmos w=0.3u l=1u

XC18 s18 vss cap_cmim w=74u l=74u
XMq18 vq sel18 s18 vss sg13_lv_nmos w=0.7u l=0.3u
XMs18 vc sel18 s18 vss sg13_lv_nmos w=0.3u l=1u

XC19 s19 vss cap_cmim w=74u l=74u
XMq19 vq sel19 s19 vss sg13_lv_nmos w=0.7u l=0.3u
XMs19 vc sel19 s19 vss sg13_lv_nmos w=0.3u l=1u

XC20 s20 vss cap_cmim w=74u l=74u
XMq20 vq sel20 s20 vss sg13_lv_nmos w=0.7u l=0.3u
XMs20 vc sel20 s20 vss sg13_lv_nmos w=0.3u l=1u

XC21 s21 vss cap_cmim w=74u l=74u
XMq21 vq sel21 s21 vss sg13_lv_nmos w=0.7u l=0.3u
XMs21 vc sel21 s21 vss sg13_lv_nmos w=0.3u l=1u

XC22 s22 vss cap_cmim w=74u l=74u
XMq22 vq sel22 s22 vss sg13_lv_nmos w=0.7u l=0.3u
XMs22 vc sel22 s22 vss sg13_lv_nmos w=0.3u l=1u

XC23 s23 vss cap_cmim w=74u l=74u
XMq23 vq sel23 s23 vss sg13_lv_nmos w=0.7u l=0.3u
XMs23 vc sel23 s23 vss sg13_lv_nmos w=0.3u l=1u

XC24 s24 vss cap_cmim w=74u l=74u
XMq24 vq sel24 s24 vss sg13_lv_nmos w=0.7u l=0.3u
XMs24 vc sel24 s24 vss sg13_lv_nmos w=0.3u l=1u

XC25 s25 vss cap_cmim w=74u l=74u
XMq25 vq sel25 s25 vss sg13_lv_nmos w=0.7u l=0.3u
XMs25 vc sel25 s25 vss sg13_lv_nmos w=0.3u l=1u

XC26 s26 vss cap_cmim w=74u l=74u
XMq26 vq sel26 s26 vss sg13_lv_nmos w=0.7u l=0.3u
XMs26 vc sel26 s26 vss sg13_lv_nmos w=0.3u l=1u

XC27 s27 vss cap_cmim w=74u l=74u
XMq27 vq sel27 s27 vss sg13_lv_nmos w=0.7u l=0.3u
XMs27 vc sel27 s27 vss sg13_lv_nmos w=0.3u l=1u

XC28 s28 vss cap_cmim w=74u l=74u
XMq28 vq sel28 s28 vss sg13_lv_nmos w=0.7u l=0.3u
XMs28 vc sel28 s28 vss sg13_lv_nmos w=0.3u l=1u

XC29 s29 vss cap_cmim w=74u l=74u
XMq29 vq sel29 s29 vss sg13_lv_nmos w=0.7u l=0.3u
XMs29 vc sel29 s29 vss sg13_lv_nmos w=0.3u l=1u

XC30 s30 vss cap_cmim w=74u l=74u
XMq30 vq sel30 s30 vss sg13_lv_nmos w=0.7u l=0.3u
XMs30 vc sel30 s30 vss sg13_lv_nmos w=0.3u l=1u

XC31 s31 vss cap_cmim w=74u l=74u
XMq31 vq sel31 s31 vss sg13_lv_nmos w=0.7u l=0.3u
XMs31 vc sel31 s31 vss sg13_lv_nmos w=0.3u l=1u

* power-down clamp: while pda is high each bus sits in a stack of two NMOS from vdd, and an
* NMOS and a long PMOS to vss, near the middle of the vc window (0.30 to 0.55 V over the
* corners), so that no held state's off switches see a bus below it. Floating, the buses follow
* the lowest states, and states still at 0 V after power-up would pull them to ground.
* minimum NMOS from vdd: they source what states at 0 V draw at fast_hot. long PMOS: keeps the
* stack's own current about 0.25 uA a bus there. The pda device below the bus comes first, so that
* in operation it is off with its source well above 0 V and leaks little from the bus.
XMkq1 vdd pda kq vss sg13_lv_nmos w=0.3u l=0.13u
XMkq2 kq kq vq vss sg13_lv_nmos w=0.3u l=0.13u
XMkq3 vq pda jq vss sg13_lv_nmos w=0.15u l=1u
XMkq4 jq vss vss vdd sg13_lv_pmos w=0.15u l=1u
XMkc1 vdd pda kc vss sg13_lv_nmos w=0.3u l=0.13u
XMkc2 kc kc vc vss sg13_lv_nmos w=0.3u l=0.13u
XMkc3 vc pda jc vss sg13_lv_nmos w=0.15u l=1u
XMkc4 jc vss vss vdd sg13_lv_pmos w=0.15u l=1u

.ends duiker_state
