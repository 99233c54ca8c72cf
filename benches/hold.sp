hold: state array written through vq, held 10 us with every switch open, read through vc

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* write driver: 1 kohm and an NMOS switch onto vq, opened for the hold
Vwrite wsrc 0 PWL(0 0.35
+ 10.000n 0.350 11.000n 0.200
+ 610.000n 0.200 611.000n 0.210
+ 1210.000n 0.210 1211.000n 0.220
+ 1810.000n 0.220 1811.000n 0.230
+ 2410.000n 0.230 2411.000n 0.240
+ 3010.000n 0.240 3011.000n 0.250
+ 3610.000n 0.250 3611.000n 0.260
+ 4210.000n 0.260 4211.000n 0.270
+ 4810.000n 0.270 4811.000n 0.280
+ 5410.000n 0.280 5411.000n 0.290
+ 6010.000n 0.290 6011.000n 0.300
+ 6610.000n 0.300 6611.000n 0.310
+ 7210.000n 0.310 7211.000n 0.320
+ 7810.000n 0.320 7811.000n 0.330
+ 8410.000n 0.330 8411.000n 0.340
+ 9010.000n 0.340 9011.000n 0.350
+ 9610.000n 0.350 9611.000n 0.360
+ 10210.000n 0.360 10211.000n 0.370
+ 10810.000n 0.370 10811.000n 0.380
+ 11410.000n 0.380 11411.000n 0.390
+ 12010.000n 0.390 12011.000n 0.400
+ 12610.000n 0.400 12611.000n 0.410
+ 13210.000n 0.410 13211.000n 0.420
+ 13810.000n 0.420 13811.000n 0.430
+ 14410.000n 0.430 14411.000n 0.440
+ 15010.000n 0.440 15011.000n 0.450
+ 15610.000n 0.450 15611.000n 0.460
+ 16210.000n 0.460 16211.000n 0.470
+ 16810.000n 0.470 16811.000n 0.480
+ 17410.000n 0.480 17411.000n 0.490
+ 18010.000n 0.490 18011.000n 0.500
+ 18610.000n 0.500 18611.000n 0.510)
XRwrite wsrc wdrv vss rppd w=1u l=3.85u
Vwen wen 0 PWL(0 {vdd} 19220.000n {vdd} 19220.050n 0)
XMwrite wdrv wen vq vss sg13_lv_nmos w=2u l=0.13u

* one sel at a time, 50 ps edges: write 0..31, then read alternately from both ends
Vsel0 sel0 0 PWL(0 0 20.000n 0 20.050n {vdd} 600.000n {vdd} 600.050n 0
+ 29220.000n 0 29220.050n {vdd} 29255.000n {vdd} 29255.050n 0)
Vsel1 sel1 0 PWL(0 0 620.000n 0 620.050n {vdd} 1200.000n {vdd} 1200.050n 0
+ 29300.000n 0 29300.050n {vdd} 29335.000n {vdd} 29335.050n 0)
Vsel2 sel2 0 PWL(0 0 1220.000n 0 1220.050n {vdd} 1800.000n {vdd} 1800.050n 0
+ 29380.000n 0 29380.050n {vdd} 29415.000n {vdd} 29415.050n 0)
Vsel3 sel3 0 PWL(0 0 1820.000n 0 1820.050n {vdd} 2400.000n {vdd} 2400.050n 0
+ 29460.000n 0 29460.050n {vdd} 29495.000n {vdd} 29495.050n 0)
Vsel4 sel4 0 PWL(0 0 2420.000n 0 2420.050n {vdd} 3000.000n {vdd} 3000.050n 0
+ 29540.000n 0 29540.050n {vdd} 29575.000n {vdd} 29575.050n 0)
Vsel5 sel5 0 PWL(0 0 3020.000n 0 3020.050n {vdd} 3600.000n {vdd} 3600.050n 0
+ 29620.000n 0 29620.050n {vdd} 29655.000n {vdd} 29655.050n 0)
Vsel6 sel6 0 PWL(0 0 3620.000n 0 3620.050n {vdd} 4200.000n {vdd} 4200.050n 0
+ 29700.000n 0 29700.050n {vdd} 29735.000n {vdd} 29735.050n 0)
Vsel7 sel7 0 PWL(0 0 4220.000n 0 4220.050n {vdd} 4800.000n {vdd} 4800.050n 0
+ 29780.000n 0 29780.050n {vdd} 29815.000n {vdd} 29815.050n 0)
Vsel8 sel8 0 PWL(0 0 4820.000n 0 4820.050n {vdd} 5400.000n {vdd} 5400.050n 0
+ 29860.000n 0 29860.050n {vdd} 29895.000n {vdd} 29895.050n 0)
Vsel9 sel9 0 PWL(0 0 5420.000n 0 5420.050n {vdd} 6000.000n {vdd} 6000.050n 0
+ 29940.000n 0 29940.050n {vdd} 29975.000n {vdd} 29975.050n 0)
Vsel10 sel10 0 PWL(0 0 6020.000n 0 6020.050n {vdd} 6600.000n {vdd} 6600.050n 0
+ 30020.000n 0 30020.050n {vdd} 30055.000n {vdd} 30055.050n 0)
Vsel11 sel11 0 PWL(0 0 6620.000n 0 6620.050n {vdd} 7200.000n {vdd} 7200.050n 0
+ 30100.000n 0 30100.050n {vdd} 30135.000n {vdd} 30135.050n 0)
Vsel12 sel12 0 PWL(0 0 7220.000n 0 7220.050n {vdd} 7800.000n {vdd} 7800.050n 0
+ 30180.000n 0 30180.050n {vdd} 30215.000n {vdd} 30215.050n 0)
Vsel13 sel13 0 PWL(0 0 7820.000n 0 7820.050n {vdd} 8400.000n {vdd} 8400.050n 0
+ 30260.000n 0 30260.050n {vdd} 30295.000n {vdd} 30295.050n 0)
Vsel14 sel14 0 PWL(0 0 8420.000n 0 8420.050n {vdd} 9000.000n {vdd} 9000.050n 0
+ 30340.000n 0 30340.050n {vdd} 30375.000n {vdd} 30375.050n 0)
Vsel15 sel15 0 PWL(0 0 9020.000n 0 9020.050n {vdd} 9600.000n {vdd} 9600.050n 0
+ 30420.000n 0 30420.050n {vdd} 30455.000n {vdd} 30455.050n 0)
Vsel16 sel16 0 PWL(0 0 9620.000n 0 9620.050n {vdd} 10200.000n {vdd} 10200.050n 0
+ 30460.000n 0 30460.050n {vdd} 30495.000n {vdd} 30495.050n 0)
Vsel17 sel17 0 PWL(0 0 10220.000n 0 10220.050n {vdd} 10800.000n {vdd} 10800.050n 0
+ 30380.000n 0 30380.050n {vdd} 30415.000n {vdd} 30415.050n 0)
Vsel18 sel18 0 PWL(0 0 10820.000n 0 10820.050n {vdd} 11400.000n {vdd} 11400.050n 0
+ 30300.000n 0 30300.050n {vdd} 30335.000n {vdd} 30335.050n 0)
Vsel19 sel19 0 PWL(0 0 11420.000n 0 11420.050n {vdd} 12000.000n {vdd} 12000.050n 0
+ 30220.000n 0 30220.050n {vdd} 30255.000n {vdd} 30255.050n 0)
Vsel20 sel20 0 PWL(0 0 12020.000n 0 12020.050n {vdd} 12600.000n {vdd} 12600.050n 0
+ 30140.000n 0 30140.050n {vdd} 30175.000n {vdd} 30175.050n 0)
Vsel21 sel21 0 PWL(0 0 12620.000n 0 12620.050n {vdd} 13200.000n {vdd} 13200.050n 0
+ 30060.000n 0 30060.050n {vdd} 30095.000n {vdd} 30095.050n 0)
Vsel22 sel22 0 PWL(0 0 13220.000n 0 13220.050n {vdd} 13800.000n {vdd} 13800.050n 0
+ 29980.000n 0 29980.050n {vdd} 30015.000n {vdd} 30015.050n 0)
Vsel23 sel23 0 PWL(0 0 13820.000n 0 13820.050n {vdd} 14400.000n {vdd} 14400.050n 0
+ 29900.000n 0 29900.050n {vdd} 29935.000n {vdd} 29935.050n 0)
Vsel24 sel24 0 PWL(0 0 14420.000n 0 14420.050n {vdd} 15000.000n {vdd} 15000.050n 0
+ 29820.000n 0 29820.050n {vdd} 29855.000n {vdd} 29855.050n 0)
Vsel25 sel25 0 PWL(0 0 15020.000n 0 15020.050n {vdd} 15600.000n {vdd} 15600.050n 0
+ 29740.000n 0 29740.050n {vdd} 29775.000n {vdd} 29775.050n 0)
Vsel26 sel26 0 PWL(0 0 15620.000n 0 15620.050n {vdd} 16200.000n {vdd} 16200.050n 0
+ 29660.000n 0 29660.050n {vdd} 29695.000n {vdd} 29695.050n 0)
Vsel27 sel27 0 PWL(0 0 16220.000n 0 16220.050n {vdd} 16800.000n {vdd} 16800.050n 0
+ 29580.000n 0 29580.050n {vdd} 29615.000n {vdd} 29615.050n 0)
Vsel28 sel28 0 PWL(0 0 16820.000n 0 16820.050n {vdd} 17400.000n {vdd} 17400.050n 0
+ 29500.000n 0 29500.050n {vdd} 29535.000n {vdd} 29535.050n 0)
Vsel29 sel29 0 PWL(0 0 17420.000n 0 17420.050n {vdd} 18000.000n {vdd} 18000.050n 0
+ 29420.000n 0 29420.050n {vdd} 29455.000n {vdd} 29455.050n 0)
Vsel30 sel30 0 PWL(0 0 18020.000n 0 18020.050n {vdd} 18600.000n {vdd} 18600.050n 0
+ 29340.000n 0 29340.050n {vdd} 29375.000n {vdd} 29375.050n 0)
Vsel31 sel31 0 PWL(0 0 18620.000n 0 18620.050n {vdd} 19200.000n {vdd} 19200.050n 0
+ 29260.000n 0 29260.050n {vdd} 29295.000n {vdd} 29295.050n 0)

* array, with the charge path idle on vq
Xstate vdd vss vq vc
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ duiker_state
Xcharge vdd vss vss vss vss vss vq duiker_charge

* estimated loads: steering gate on vc, short bus wires beside the switches
Cwgate vc vss 20f
Cwvc vc vss 10f
Cwvq vq vss 10f

.ic v(xstate.s0)=0.35 v(xstate.s1)=0.35 v(xstate.s2)=0.35 v(xstate.s3)=0.35 v(xstate.s4)=0.35 v(xstate.s5)=0.35 v(xstate.s6)=0.35 v(xstate.s7)=0.35
.ic v(xstate.s8)=0.35 v(xstate.s9)=0.35 v(xstate.s10)=0.35 v(xstate.s11)=0.35 v(xstate.s12)=0.35 v(xstate.s13)=0.35 v(xstate.s14)=0.35 v(xstate.s15)=0.35
.ic v(xstate.s16)=0.35 v(xstate.s17)=0.35 v(xstate.s18)=0.35 v(xstate.s19)=0.35 v(xstate.s20)=0.35 v(xstate.s21)=0.35 v(xstate.s22)=0.35 v(xstate.s23)=0.35
.ic v(xstate.s24)=0.35 v(xstate.s25)=0.35 v(xstate.s26)=0.35 v(xstate.s27)=0.35 v(xstate.s28)=0.35 v(xstate.s29)=0.35 v(xstate.s30)=0.35 v(xstate.s31)=0.35

.save v(vc) v(vq)
.save v(xstate.s0) v(xstate.s1) v(xstate.s2) v(xstate.s3) v(xstate.s4) v(xstate.s5) v(xstate.s6) v(xstate.s7)
.save v(xstate.s8) v(xstate.s9) v(xstate.s10) v(xstate.s11) v(xstate.s12) v(xstate.s13) v(xstate.s14) v(xstate.s15)
.save v(xstate.s16) v(xstate.s17) v(xstate.s18) v(xstate.s19) v(xstate.s20) v(xstate.s21) v(xstate.s22) v(xstate.s23)
.save v(xstate.s24) v(xstate.s25) v(xstate.s26) v(xstate.s27) v(xstate.s28) v(xstate.s29) v(xstate.s30) v(xstate.s31)

.control
set num_threads=1
tran 1n 30510.000n

* read error against the driver's value, droop over the hold
let errmax = 0
let droopmax = 0
meas tran rd0 find v(vc) at=29254.000n
meas tran ha0 find v(xstate.s0) at=19230.000n
meas tran hb0 find v(xstate.s0) at=29215.000n
let errmax = max(errmax, abs(rd0 - 0.200))
let droopmax = max(droopmax, abs(hb0 - ha0))
meas tran rd1 find v(vc) at=29334.000n
meas tran ha1 find v(xstate.s1) at=19230.000n
meas tran hb1 find v(xstate.s1) at=29215.000n
let errmax = max(errmax, abs(rd1 - 0.210))
let droopmax = max(droopmax, abs(hb1 - ha1))
meas tran rd2 find v(vc) at=29414.000n
meas tran ha2 find v(xstate.s2) at=19230.000n
meas tran hb2 find v(xstate.s2) at=29215.000n
let errmax = max(errmax, abs(rd2 - 0.220))
let droopmax = max(droopmax, abs(hb2 - ha2))
meas tran rd3 find v(vc) at=29494.000n
meas tran ha3 find v(xstate.s3) at=19230.000n
meas tran hb3 find v(xstate.s3) at=29215.000n
let errmax = max(errmax, abs(rd3 - 0.230))
let droopmax = max(droopmax, abs(hb3 - ha3))
meas tran rd4 find v(vc) at=29574.000n
meas tran ha4 find v(xstate.s4) at=19230.000n
meas tran hb4 find v(xstate.s4) at=29215.000n
let errmax = max(errmax, abs(rd4 - 0.240))
let droopmax = max(droopmax, abs(hb4 - ha4))
meas tran rd5 find v(vc) at=29654.000n
meas tran ha5 find v(xstate.s5) at=19230.000n
meas tran hb5 find v(xstate.s5) at=29215.000n
let errmax = max(errmax, abs(rd5 - 0.250))
let droopmax = max(droopmax, abs(hb5 - ha5))
meas tran rd6 find v(vc) at=29734.000n
meas tran ha6 find v(xstate.s6) at=19230.000n
meas tran hb6 find v(xstate.s6) at=29215.000n
let errmax = max(errmax, abs(rd6 - 0.260))
let droopmax = max(droopmax, abs(hb6 - ha6))
meas tran rd7 find v(vc) at=29814.000n
meas tran ha7 find v(xstate.s7) at=19230.000n
meas tran hb7 find v(xstate.s7) at=29215.000n
let errmax = max(errmax, abs(rd7 - 0.270))
let droopmax = max(droopmax, abs(hb7 - ha7))
meas tran rd8 find v(vc) at=29894.000n
meas tran ha8 find v(xstate.s8) at=19230.000n
meas tran hb8 find v(xstate.s8) at=29215.000n
let errmax = max(errmax, abs(rd8 - 0.280))
let droopmax = max(droopmax, abs(hb8 - ha8))
meas tran rd9 find v(vc) at=29974.000n
meas tran ha9 find v(xstate.s9) at=19230.000n
meas tran hb9 find v(xstate.s9) at=29215.000n
let errmax = max(errmax, abs(rd9 - 0.290))
let droopmax = max(droopmax, abs(hb9 - ha9))
meas tran rd10 find v(vc) at=30054.000n
meas tran ha10 find v(xstate.s10) at=19230.000n
meas tran hb10 find v(xstate.s10) at=29215.000n
let errmax = max(errmax, abs(rd10 - 0.300))
let droopmax = max(droopmax, abs(hb10 - ha10))
meas tran rd11 find v(vc) at=30134.000n
meas tran ha11 find v(xstate.s11) at=19230.000n
meas tran hb11 find v(xstate.s11) at=29215.000n
let errmax = max(errmax, abs(rd11 - 0.310))
let droopmax = max(droopmax, abs(hb11 - ha11))
meas tran rd12 find v(vc) at=30214.000n
meas tran ha12 find v(xstate.s12) at=19230.000n
meas tran hb12 find v(xstate.s12) at=29215.000n
let errmax = max(errmax, abs(rd12 - 0.320))
let droopmax = max(droopmax, abs(hb12 - ha12))
meas tran rd13 find v(vc) at=30294.000n
meas tran ha13 find v(xstate.s13) at=19230.000n
meas tran hb13 find v(xstate.s13) at=29215.000n
let errmax = max(errmax, abs(rd13 - 0.330))
let droopmax = max(droopmax, abs(hb13 - ha13))
meas tran rd14 find v(vc) at=30374.000n
meas tran ha14 find v(xstate.s14) at=19230.000n
meas tran hb14 find v(xstate.s14) at=29215.000n
let errmax = max(errmax, abs(rd14 - 0.340))
let droopmax = max(droopmax, abs(hb14 - ha14))
meas tran rd15 find v(vc) at=30454.000n
meas tran ha15 find v(xstate.s15) at=19230.000n
meas tran hb15 find v(xstate.s15) at=29215.000n
let errmax = max(errmax, abs(rd15 - 0.350))
let droopmax = max(droopmax, abs(hb15 - ha15))
meas tran rd16 find v(vc) at=30494.000n
meas tran ha16 find v(xstate.s16) at=19230.000n
meas tran hb16 find v(xstate.s16) at=29215.000n
let errmax = max(errmax, abs(rd16 - 0.360))
let droopmax = max(droopmax, abs(hb16 - ha16))
meas tran rd17 find v(vc) at=30414.000n
meas tran ha17 find v(xstate.s17) at=19230.000n
meas tran hb17 find v(xstate.s17) at=29215.000n
let errmax = max(errmax, abs(rd17 - 0.370))
let droopmax = max(droopmax, abs(hb17 - ha17))
meas tran rd18 find v(vc) at=30334.000n
meas tran ha18 find v(xstate.s18) at=19230.000n
meas tran hb18 find v(xstate.s18) at=29215.000n
let errmax = max(errmax, abs(rd18 - 0.380))
let droopmax = max(droopmax, abs(hb18 - ha18))
meas tran rd19 find v(vc) at=30254.000n
meas tran ha19 find v(xstate.s19) at=19230.000n
meas tran hb19 find v(xstate.s19) at=29215.000n
let errmax = max(errmax, abs(rd19 - 0.390))
let droopmax = max(droopmax, abs(hb19 - ha19))
meas tran rd20 find v(vc) at=30174.000n
meas tran ha20 find v(xstate.s20) at=19230.000n
meas tran hb20 find v(xstate.s20) at=29215.000n
let errmax = max(errmax, abs(rd20 - 0.400))
let droopmax = max(droopmax, abs(hb20 - ha20))
meas tran rd21 find v(vc) at=30094.000n
meas tran ha21 find v(xstate.s21) at=19230.000n
meas tran hb21 find v(xstate.s21) at=29215.000n
let errmax = max(errmax, abs(rd21 - 0.410))
let droopmax = max(droopmax, abs(hb21 - ha21))
meas tran rd22 find v(vc) at=30014.000n
meas tran ha22 find v(xstate.s22) at=19230.000n
meas tran hb22 find v(xstate.s22) at=29215.000n
let errmax = max(errmax, abs(rd22 - 0.420))
let droopmax = max(droopmax, abs(hb22 - ha22))
meas tran rd23 find v(vc) at=29934.000n
meas tran ha23 find v(xstate.s23) at=19230.000n
meas tran hb23 find v(xstate.s23) at=29215.000n
let errmax = max(errmax, abs(rd23 - 0.430))
let droopmax = max(droopmax, abs(hb23 - ha23))
meas tran rd24 find v(vc) at=29854.000n
meas tran ha24 find v(xstate.s24) at=19230.000n
meas tran hb24 find v(xstate.s24) at=29215.000n
let errmax = max(errmax, abs(rd24 - 0.440))
let droopmax = max(droopmax, abs(hb24 - ha24))
meas tran rd25 find v(vc) at=29774.000n
meas tran ha25 find v(xstate.s25) at=19230.000n
meas tran hb25 find v(xstate.s25) at=29215.000n
let errmax = max(errmax, abs(rd25 - 0.450))
let droopmax = max(droopmax, abs(hb25 - ha25))
meas tran rd26 find v(vc) at=29694.000n
meas tran ha26 find v(xstate.s26) at=19230.000n
meas tran hb26 find v(xstate.s26) at=29215.000n
let errmax = max(errmax, abs(rd26 - 0.460))
let droopmax = max(droopmax, abs(hb26 - ha26))
meas tran rd27 find v(vc) at=29614.000n
meas tran ha27 find v(xstate.s27) at=19230.000n
meas tran hb27 find v(xstate.s27) at=29215.000n
let errmax = max(errmax, abs(rd27 - 0.470))
let droopmax = max(droopmax, abs(hb27 - ha27))
meas tran rd28 find v(vc) at=29534.000n
meas tran ha28 find v(xstate.s28) at=19230.000n
meas tran hb28 find v(xstate.s28) at=29215.000n
let errmax = max(errmax, abs(rd28 - 0.480))
let droopmax = max(droopmax, abs(hb28 - ha28))
meas tran rd29 find v(vc) at=29454.000n
meas tran ha29 find v(xstate.s29) at=19230.000n
meas tran hb29 find v(xstate.s29) at=29215.000n
let errmax = max(errmax, abs(rd29 - 0.490))
let droopmax = max(droopmax, abs(hb29 - ha29))
meas tran rd30 find v(vc) at=29374.000n
meas tran ha30 find v(xstate.s30) at=19230.000n
meas tran hb30 find v(xstate.s30) at=29215.000n
let errmax = max(errmax, abs(rd30 - 0.500))
let droopmax = max(droopmax, abs(hb30 - ha30))
meas tran rd31 find v(vc) at=29294.000n
meas tran ha31 find v(xstate.s31) at=19230.000n
meas tran hb31 find v(xstate.s31) at=29215.000n
let errmax = max(errmax, abs(rd31 - 0.510))
let droopmax = max(droopmax, abs(hb31 - ha31))
let read_err_mv = 1e3 * errmax
let droop_mv = 1e3 * droopmax
echo "read_err_mv = $&read_err_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
