* duiker_det: reference mux, matched limiter, symmetrised XOR, two-pole averaging (as=0: kit junction areas)
.subckt duiker_det vdd vss outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb
+ vdetp vdetn lop lon vcml

* reference mux, index 0..3 = I, Q, -I, -Q
* a copy of the interpolator's summing stage: 40 units a tail (0.5 mA), 800 ohm loads
XMI0p muxn ip tail0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI0n muxp in tail0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT0 tail0 gate0 vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMS0 gate0 ref0 nb vss sg13_lv_nmos w=1u l=0.13u
XMD0 gate0 refb0 vss vss sg13_lv_nmos w=1u l=0.13u

XMI1p muxn qp tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI1n muxp qn tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT1 tail1 gate1 vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMS1 gate1 ref1 nb vss sg13_lv_nmos w=1u l=0.13u
XMD1 gate1 refb1 vss vss sg13_lv_nmos w=1u l=0.13u

XMI2p muxn in tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI2n muxp ip tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT2 tail2 gate2 vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMS2 gate2 ref2 nb vss sg13_lv_nmos w=1u l=0.13u
XMD2 gate2 refb2 vss vss sg13_lv_nmos w=1u l=0.13u

XMI3p muxn qn tail3 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI3n muxp qp tail3 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT3 tail3 gate3 vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMS3 gate3 ref3 nb vss sg13_lv_nmos w=1u l=0.13u
XMD3 gate3 refb3 vss vss sg13_lv_nmos w=1u l=0.13u

XRMp vdd muxp vss rppd w=2u l=5.95u
XRMn vdd muxn vss rppd w=2u l=5.95u

* limiter, a copy of the output path's
Xlim vdd vss muxp muxn nb refp refn duiker_det_lim
* the output's 40 fF next-stage load, copied so both limiters see the same
XCLp refp vss cap_cmim w=5.16u l=5.16u
XCLn refn vss cap_cmim w=5.16u l=5.16u

* lower-level inputs: AC coupled onto vcml
* 100 fF against about 8 fF of gate; 20 kohm sets 2 ns
XCop lop outp cap_cmim w=8.2u l=8.2u
XCon lon outn cap_cmim w=8.2u l=8.2u
XCrp lrp refp cap_cmim w=8.2u l=8.2u
XCrn lrn refn cap_cmim w=8.2u l=8.2u
XRop lop vcml vss rppd w=0.5u l=38u
XRon lon vcml vss rppd w=0.5u l=38u
XRrp lrp vcml vss rppd w=0.5u l=38u
XRrn lrn vcml vss rppd w=0.5u l=38u

* lower common mode from duiker_vref, held here
XCB vcml vss cap_cmim w=12u l=12u

* the replica's lower pair hangs on lop and lon: the same gate load on lrp and lrn
XCDp lrp vss cap_cmim w=1.75u l=1.75u
XCDn lrn vss cap_cmim w=1.75u l=1.75u

* XOR cell A: reference on the lower pair, output on the upper quad
* xn collects the like-signed products, so in-phase inputs give vdet = +dV
XAL1 ap lrp xta vss sg13_lv_nmos w=8u l=0.13u ng=4
XAL2 an lrn xta vss sg13_lv_nmos w=8u l=0.13u ng=4
XAU1 xn outp ap vss sg13_lv_nmos w=8u l=0.13u ng=4
XAU2 xp outn ap vss sg13_lv_nmos w=8u l=0.13u ng=4
XAU3 xp outp an vss sg13_lv_nmos w=8u l=0.13u ng=4
XAU4 xn outn an vss sg13_lv_nmos w=8u l=0.13u ng=4
* 8 long-L units (100 uA); the replica's tail is 4 of them
XAT xta nb vss vss sg13_lv_nmos w=12u l=1u ng=8

* XOR cell B: inputs exchanged
XBL1 bp lop xtb vss sg13_lv_nmos w=8u l=0.13u ng=4
XBL2 bn lon xtb vss sg13_lv_nmos w=8u l=0.13u ng=4
XBU1 xn refp bp vss sg13_lv_nmos w=8u l=0.13u ng=4
XBU2 xp refn bp vss sg13_lv_nmos w=8u l=0.13u ng=4
XBU3 xp refp bn vss sg13_lv_nmos w=8u l=0.13u ng=4
XBU4 xn refn bn vss sg13_lv_nmos w=8u l=0.13u ng=4
XBT xtb nb vss vss sg13_lv_nmos w=12u l=1u ng=8

* joined loads, two halves a side; a string unit is a half made eight times as wide
XRLp1 vdd xp1 vss rppd w=2u l=6.1u
XRLp2 xp1 xp vss rppd w=2u l=6.1u
XRLn1 vdd xn1 vss rppd w=2u l=6.1u
XRLn2 xn1 xn vss rppd w=2u l=6.1u

* averaging: R_L C1 and R2 C2 each 1.8 ns (90 MHz alone); with the comparator's
* 0.33 pF the coupled poles sit near 31 and 250 MHz, whose product keeps the
* 4.8 GHz ripple under 0.2 mV
* first pole: C1 across the loads
XC1 xp xn cap_cmim w=18.9u l=18.9u

* second pole: 1.35 kohm into 1 pF a side and the comparator's gates
XR2p xp vdetp vss rppd w=1u l=4.9u
XR2n xn vdetn vss rppd w=1u l=4.9u
XC2p vdetp vdd cap_cmim w=25.8u l=25.8u
XC2n vdetn vdd cap_cmim w=25.8u l=25.8u
.ends duiker_det

* duiker_det_lim: device for device the same as duiker_lim in duiker_interp.spice
.subckt duiker_det_lim vdd vss inp inn nb outp outn
* Each stage gains only about 2 at 2.4 GHz, so four small stages come before the output
* stage. Stage three carries a small cross-coupled pair that lifts its gain. Its gm R
* must stay below 1 at every corner, or the stage latches and shows hysteresis.

* first stage: 12 bias units (0.15 mA), 3.3 kohm, 0.5 V drop at full switch
XM1a a1n inp tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1b a1p inn tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1t tail1 nb vss vss sg13_lv_nmos w=12u l=0.5u ng=12
XR1a vdd a1p vss rppd w=0.5u l=6.15u
XR1b vdd a1n vss rppd w=0.5u l=6.15u

* second stage: 16 units (0.2 mA), 2.7 kohm
XM2a a2n a1p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2b a2p a1n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2t tail2 nb vss vss sg13_lv_nmos w=16u l=0.5u ng=16
XR2a vdd a2p vss rppd w=0.5u l=5.0u
XR2b vdd a2n vss rppd w=0.5u l=5.0u

* third stage: 20 units (0.25 mA), 2 kohm
XM3a a3n a2p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3b a3p a2n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3t tail3 nb vss vss sg13_lv_nmos w=20u l=0.5u ng=20
XR3a vdd a3p vss rppd w=0.5u l=3.65u
XR3b vdd a3n vss rppd w=0.5u l=3.65u
* negative conductance, 6 units
XM3c a3p a3n cross3 vss sg13_lv_nmos w=1u l=0.13u
XM3d a3n a3p cross3 vss sg13_lv_nmos w=1u l=0.13u
XM3x cross3 nb vss vss sg13_lv_nmos w=6u l=0.5u ng=6

* predriver: 28 units (0.35 mA), 1.4 kohm into the output pair's gates
XM4a a4n a3p tail4 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM4b a4p a3n tail4 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM4t tail4 nb vss vss sg13_lv_nmos w=28u l=0.5u ng=28
XR4a vdd a4p vss rppd w=0.5u l=2.5u
XR4b vdd a4n vss rppd w=0.5u l=2.5u

* output stage: 108 units (1.35 mA), 240 ohm for 0.3 V a side; small pair for low drain load
XM5a outn a4p tail5 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM5b outp a4n tail5 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM5t tail5 nb vss vss sg13_lv_nmos w=108u l=0.5u ng=108
XR5a vdd outp vss rppd w=4u l=3.5u
XR5b vdd outn vss rppd w=4u l=3.5u
.ends duiker_det_lim
