* duiker_interp: vector-sum interpolator and output limiter (junction areas from w and ng, as=0)
.subckt duiker_interp vdd vss ip in qp qn vc nb pb sI sIb sQ sQb swap swapb outp outn

* steering stage and fold diodes
Xsteer vdd vss vc nb pb fa fb nf vss vss vss duiker_steer

* swap: fold lines to the I line (x) and Q line (y)
XMN5 fa swapb x vss sg13_lv_nmos w=1u l=0.13u
XMN6 fb swap x vss sg13_lv_nmos w=1u l=0.13u
XMN7 fb swapb y vss sg13_lv_nmos w=1u l=0.13u
XMN8 fa swap y vss sg13_lv_nmos w=1u l=0.13u

* signs: the selected pair's tail takes the axis line, the other the fixed line
XMN9 x sI gip vss sg13_lv_nmos w=1u l=0.13u
XMN10 nf sIb gip vss sg13_lv_nmos w=1u l=0.13u
XMN11 x sIb gin vss sg13_lv_nmos w=1u l=0.13u
XMN12 nf sI gin vss sg13_lv_nmos w=1u l=0.13u
XMN13 y sQ gqp vss sg13_lv_nmos w=1u l=0.13u
XMN14 nf sQb gqp vss sg13_lv_nmos w=1u l=0.13u
XMN15 y sQb gqn vss sg13_lv_nmos w=1u l=0.13u
XMN16 nf sQ gqn vss sg13_lv_nmos w=1u l=0.13u

* LO pair tails, 40 units: 10 x the fold diode (I_T 0.5 mA)
XMN17 tip gip vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMN18 tin gin vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMN19 tqp gqp vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XMN20 tqn gqn vss vss sg13_lv_nmos w=40u l=0.5u ng=40

* LO pairs on shared loads; the minus pairs have crossed outputs
XMN21 cn ip tip vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN22 cp in tip vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN23 cp ip tin vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN24 cn in tin vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN25 cn qp tqp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN26 cp qn tqp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN27 cp qp tqn vss sg13_lv_nmos w=16u l=0.13u ng=4
XMN28 cn qn tqn vss sg13_lv_nmos w=16u l=0.13u ng=4

* summing loads, 800 ohm
XRL1 vdd cp vss rppd w=2u l=5.95u
XRL2 vdd cn vss rppd w=2u l=5.95u

* output limiter
Xlim vdd vss cp cn nb outp outn duiker_lim
.ends duiker_interp

* duiker_lim: CML limiter, five stages; outp - outn follows inp - inn
.subckt duiker_lim vdd vss inp inn nb outp outn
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
.ends duiker_lim

* duiker_steer: steering pair, its centre and the fold diodes; the diodes return through ra, rb
* and rf (vss in the interpolator), so a bench copy can read the fold currents a, b and f
.subckt duiker_steer vdd vss vc nb pb fa fb nf ra rb rf

* steering tail, 50 uA from a wide local PMOS line for a low saturation voltage
XMN0 pl nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4
XMP0 pl pl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMP1 st pl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8

* degenerated steering pair, bodies on the tail node; 1.9 kohm legs give 3.2 mV/deg or more
XRS1 st sa vss rppd w=0.5u l=3.5u
XRS2 st sb vss rppd w=0.5u l=3.5u
XMP2 fa vc sa st sg13_lv_pmos w=16u l=0.13u ng=4
XMP3 fb vcref sb st sg13_lv_pmos w=16u l=0.13u ng=4

* steering centre: vdd less one pair gate-source drop at half current and 12.5 uA in R
* Tracking vdd and the PMOS threshold keeps the steering tail out of triode at the
* top of the window in every corner.
XMP4 rt rt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRR rt vcref vss rppd w=0.5u l=46u
XMN1 vcref nb vss vss sg13_lv_nmos w=1u l=0.5u
XCR vcref vss cap_cmim w=10u l=10u

* fold diodes, 4 bias units each
XMN2 fa fa ra vss sg13_lv_nmos w=4u l=0.5u ng=4
XMN3 fb fb rb vss sg13_lv_nmos w=4u l=0.5u ng=4

* fixed line: one PMOS unit into 16 NMOS units sets 8% of I_T in the opposite pairs
XMP5 nf pb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMN4 nf nf rf vss sg13_lv_nmos w=16u l=0.5u ng=16
.ends duiker_steer
