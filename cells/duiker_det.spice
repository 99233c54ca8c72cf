* duiker_det: reference mux and path, symmetrised XOR with bleeds, two-pole averaging
.subckt duiker_det vdd vss outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3
+ nb pda vdetp vdetn repp repn

* reference mux, index 0..3 = I, Q, -I, -Q
* The gate switches are 4u: at ss, -40 C a 1u switch passes nb in weak inversion, and the
* selected tail took longer than 4 ns to come up after a change of reference.
* a copy of the interpolator's summing stage, 800 ohm loads; 30 units a tail (0.375 mA) so that
* its output matches the summing node's amplitude at mid-quadrant (the summing node carries
* a vector sum, about 0.75 of one pair's), since the limiter's delay moves with its input
XMI0p muxn ip tail0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI0n muxp in tail0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT0 tail0 gate0 vss vss sg13_lv_nmos w=30u l=0.5u ng=30
XMS0 gate0 ref0 nb vss sg13_lv_nmos w=4u l=0.13u
XMD0 gate0 refb0 vss vss sg13_lv_nmos w=1u l=0.13u

XMI1p muxn qp tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI1n muxp qn tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT1 tail1 gate1 vss vss sg13_lv_nmos w=30u l=0.5u ng=30
XMS1 gate1 ref1 nb vss sg13_lv_nmos w=4u l=0.13u
XMD1 gate1 refb1 vss vss sg13_lv_nmos w=1u l=0.13u

XMI2p muxn in tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI2n muxp ip tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT2 tail2 gate2 vss vss sg13_lv_nmos w=30u l=0.5u ng=30
XMS2 gate2 ref2 nb vss sg13_lv_nmos w=4u l=0.13u
XMD2 gate2 refb2 vss vss sg13_lv_nmos w=1u l=0.13u

XMI3p muxn qn tail3 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMI3n muxp qp tail3 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMT3 tail3 gate3 vss vss sg13_lv_nmos w=30u l=0.5u ng=30
XMS3 gate3 ref3 nb vss sg13_lv_nmos w=4u l=0.13u
XMD3 gate3 refb3 vss vss sg13_lv_nmos w=1u l=0.13u

* mux loads behind a header that is off with pda (24u, about 0.4 mA); the XOR loads stay on
* vdd like the string, whose taps must sit at their common mode
XMH vddh pda vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XRMp vddh muxp vss rppd w=2u l=5.95u
XRMn vddh muxn vss rppd w=2u l=5.95u
* about 5 fF a side for part of the drain capacitance that the summing node carries and the
* mux's smaller pairs do not
XCMp muxp vss cap_cmim w=1.8u l=1.8u
XCMn muxn vss cap_cmim w=1.8u l=1.8u

* reference path: the output path's limiter, load and conv
* The dummy is about 48 fF against the output's 40 fF. The limiter switches on the mux's
* single pair earlier than on the summing node, and 8 fF more (about 2.4 deg) evens that out
* at mid-quadrant.
Xlim vdd vss muxp muxn nb pda refp refn duiker_lim
XCLp refp vss cap_cmim w=5.7u l=5.7u
XCLn refn vss cap_cmim w=5.7u l=5.7u
Xconvr vdd vss refp refn nb pda ra rab duiker_conv

* output level
Xconvo vdd vss outp outn nb pda oa oab duiker_conv

* XOR cell A: reference on the lower pair, output on the upper quad
* xn collects the like-signed products, so in-phase inputs give vdet = +dV
XAL1 ap ra xta vss sg13_lv_nmos w=3u l=0.13u
XAL2 an rab xta vss sg13_lv_nmos w=3u l=0.13u
XAU1 xn oa ap vss sg13_lv_nmos w=3u l=0.13u
XAU2 xp oab ap vss sg13_lv_nmos w=3u l=0.13u
XAU3 xp oa an vss sg13_lv_nmos w=3u l=0.13u
XAU4 xn oab an vss sg13_lv_nmos w=3u l=0.13u
* 8 long-L units (100 uA); the replica's tail is 4 of them
XAT xta nb vss vss sg13_lv_nmos w=24u l=2u ng=8
* Bleeds of 3 units hold the upper quad's sources. Without them the source of a pair
* whose lower device has just turned off floats up and the pair keeps conducting in weak
* inversion for 100 ps. The two bleeds of a cell leave the loads in opposite directions.
XAB1 ap nb vss vss sg13_lv_nmos w=4.5u l=1u ng=3
XAB2 an nb vss vss sg13_lv_nmos w=4.5u l=1u ng=3

* XOR cell B: inputs exchanged
XBL1 bp oa xtb vss sg13_lv_nmos w=3u l=0.13u
XBL2 bn oab xtb vss sg13_lv_nmos w=3u l=0.13u
XBU1 xn ra bp vss sg13_lv_nmos w=3u l=0.13u
XBU2 xp rab bp vss sg13_lv_nmos w=3u l=0.13u
XBU3 xp ra bn vss sg13_lv_nmos w=3u l=0.13u
XBU4 xn rab bn vss sg13_lv_nmos w=3u l=0.13u
XBT xtb nb vss vss sg13_lv_nmos w=24u l=2u ng=8
XBB1 bp nb vss vss sg13_lv_nmos w=4.5u l=1u ng=3
XBB2 bn nb vss vss sg13_lv_nmos w=4.5u l=1u ng=3

* replica: half of each cell, driven in phase by one level, on its own loads (repp, repn)
* In phase, its output is the detector's peak with the levels as they are, so the string
* across repp and repn scales with how far the XOR steers. A replica whose drains were joined
* copied the full tail current, and where the limiter no longer limits (ss, 1.08 V, 105 C)
* the detector could not reach the string's outer taps.
XRAL1 rap ra rat vss sg13_lv_nmos w=1.5u l=0.13u
XRAL2 ran rab rat vss sg13_lv_nmos w=1.5u l=0.13u
XRAU1 repn ra rap vss sg13_lv_nmos w=1.5u l=0.13u
XRAU2 repp rab rap vss sg13_lv_nmos w=1.5u l=0.13u
XRAU3 repp ra ran vss sg13_lv_nmos w=1.5u l=0.13u
XRAU4 repn rab ran vss sg13_lv_nmos w=1.5u l=0.13u
XRAT rat nb vss vss sg13_lv_nmos w=12u l=2u ng=4
XRAB1 rap nb vss vss sg13_lv_nmos w=2.25u l=1u
XRAB2 ran nb vss vss sg13_lv_nmos w=2.25u l=1u

XRBL1 rbp oa rbt vss sg13_lv_nmos w=1.5u l=0.13u
XRBL2 rbn oab rbt vss sg13_lv_nmos w=1.5u l=0.13u
XRBU1 repn oa rbp vss sg13_lv_nmos w=1.5u l=0.13u
XRBU2 repp oab rbp vss sg13_lv_nmos w=1.5u l=0.13u
XRBU3 repp oa rbn vss sg13_lv_nmos w=1.5u l=0.13u
XRBU4 repn oab rbn vss sg13_lv_nmos w=1.5u l=0.13u
XRBT rbt nb vss vss sg13_lv_nmos w=12u l=2u ng=4
XRBB1 rbp nb vss vss sg13_lv_nmos w=2.25u l=1u
XRBB2 rbn nb vss vss sg13_lv_nmos w=2.25u l=1u

* replica loads, twice the cells' for half the current, so repp and repn sit at the
* cells' common mode; the averaging capacitor keeps the cells' pole
XRRp1 vdd rp1 vss rppd w=1u l=4.9u
XRRp2 rp1 repp vss rppd w=1u l=4.9u
XRRn1 vdd rn1 vss rppd w=1u l=4.9u
XRRn2 rn1 repn vss rppd w=1u l=4.9u
XCR repp repn cap_cmim w=10.54u l=10.54u

* joined loads, two halves a side
XRLp1 vdd xp1 vss rppd w=2u l=4.9u
XRLp2 xp1 xp vss rppd w=2u l=4.9u
XRLn1 vdd xn1 vss rppd w=2u l=4.9u
XRLn2 xn1 xn vss rppd w=2u l=4.9u

* averaging: R_L C1 about 0.9 ns and R2 C2 about 1.1 ns with the comparator's gates, half the
* capacitance of the first cut, for a loop delay under 10 ns; ripple at the comparator 0.3 mV or less
XC1 xp xn cap_cmim w=14.9u l=14.9u
XR2p xp vdetp vss rppd w=1u l=4.9u
XR2n xn vdetn vss rppd w=1u l=4.9u
XC2p vdetp vdd cap_cmim w=18.2u l=18.2u
XC2n vdetn vdd cap_cmim w=18.2u l=18.2u

* estimated wire of each XOR level
Cwoa oa vss 5f
Cwoab oab vss 5f
Cwra ra vss 5f
Cwrab rab vss 5f
.ends duiker_det
