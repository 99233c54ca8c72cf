* duiker_interp: vector-sum interpolator and output limiter (junction areas from w and ng, as=0)
.subckt duiker_interp vdd vss ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn

* steering stage and fold diodes
Xsteer vdd vss vc nb pb fa fb nf duiker_steer

* swap: fold lines to the I line (x) and Q line (y)
* The switches are 4u: at ss, -40 C they pass the diodes' gate voltage in weak inversion,
* and at 1u the tails' gates took some 20 ns to follow a step of vc.
XMN5 fa swapb x vss sg13_lv_nmos w=4u l=0.13u
XMN6 fb swap x vss sg13_lv_nmos w=4u l=0.13u
XMN7 fb swapb y vss sg13_lv_nmos w=4u l=0.13u
XMN8 fa swap y vss sg13_lv_nmos w=4u l=0.13u

* signs: the selected pair's tail takes the axis line, the other the fixed line
XMN9 x sI gip vss sg13_lv_nmos w=4u l=0.13u
XMN10 nf sIb gip vss sg13_lv_nmos w=4u l=0.13u
XMN11 x sIb gin vss sg13_lv_nmos w=4u l=0.13u
XMN12 nf sI gin vss sg13_lv_nmos w=4u l=0.13u
XMN13 y sQ gqp vss sg13_lv_nmos w=4u l=0.13u
XMN14 nf sQb gqp vss sg13_lv_nmos w=4u l=0.13u
XMN15 y sQb gqn vss sg13_lv_nmos w=4u l=0.13u
XMN16 nf sQ gqn vss sg13_lv_nmos w=4u l=0.13u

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

* summing loads, 800 ohm, behind a header that is off with pda (16u, about 0.5 mA)
XMH vddh pda vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XRL1 vddh cp vss rppd w=2u l=5.95u
XRL2 vddh cn vss rppd w=2u l=5.95u

* output limiter
Xlim vdd vss cp cn nb pda outp outn duiker_lim
.ends duiker_interp

* duiker_steer: steering pair, its centre and the fold diodes, a subcircuit of its own so that
* the whole-circuit decks can evaluate the steering equation on a bench copy
.subckt duiker_steer vdd vss vc nb pb fa fb nf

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
XMN2 fa fa vss vss sg13_lv_nmos w=4u l=0.5u ng=4
XMN3 fb fb vss vss sg13_lv_nmos w=4u l=0.5u ng=4

* fixed line: one PMOS unit into 16 NMOS units sets 8% of I_T in the opposite pairs
XMP5 nf pb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMN4 nf nf vss vss sg13_lv_nmos w=16u l=0.5u ng=16
.ends duiker_steer
