* duiker_lim: CML limiter, used in the output path and the reference path
.subckt duiker_lim vdd vss inp inn nb pda outp outn
* conv squares the signal behind this cell, so the limiter only has to give it a clean,
* amplitude-independent edge. Each cross-coupled pair must keep gm R below 1 at every corner
* (0.8 at most here), or its stage latches and shows hysteresis.

* load header, off with pda: the tails alone leak microamperes at fast_hot with nb at 0 V
XMH vddh pda vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12

* input pole, about 60 fF a side
* It sits in both paths (the summing node and the detector's mux) and takes the filter's
* third harmonic down before the first stage switches.
XCip inp vss cap_cmim w=6.3u l=6.3u
XCin inn vss cap_cmim w=6.3u l=6.3u

* Small pairs and high loads give more gain at 2.4 GHz for the current than wide pairs,
* because each node is loaded mostly by the next gate. The positive feedback of the
* cross-coupled pairs makes up the rest.

* stage one: 6 units, 6 kohm, cross pair of 2 units
XM1a a1n inp tail1 vss sg13_lv_nmos w=2u l=0.13u ng=2
XM1b a1p inn tail1 vss sg13_lv_nmos w=2u l=0.13u ng=2
XM1t tail1 nb vss vss sg13_lv_nmos w=6u l=0.5u ng=6
XR1a vddh a1p vss rppd w=0.5u l=10.49u
XR1b vddh a1n vss rppd w=0.5u l=10.49u
XM1c a1p a1n cross1 vss sg13_lv_nmos w=0.5u l=0.13u
XM1d a1n a1p cross1 vss sg13_lv_nmos w=0.5u l=0.13u
XM1x cross1 nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* stage two: 8 units, 4.5 kohm, cross pair of 3 units
XM2a a2n a1p tail2 vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2b a2p a1n tail2 vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2t tail2 nb vss vss sg13_lv_nmos w=8u l=0.5u ng=8
XR2a vddh a2p vss rppd w=0.5u l=7.87u
XR2b vddh a2n vss rppd w=0.5u l=7.87u
XM2c a2p a2n cross2 vss sg13_lv_nmos w=0.7u l=0.13u
XM2d a2n a2p cross2 vss sg13_lv_nmos w=0.7u l=0.13u
XM2x cross2 nb vss vss sg13_lv_nmos w=3u l=0.5u ng=3

* stage three: 14 units, 3 kohm, cross pair of 4 units
XM3a a3n a2p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3b a3p a2n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3t tail3 nb vss vss sg13_lv_nmos w=14u l=0.5u ng=14
XR3a vddh a3p vss rppd w=0.5u l=5.24u
XR3b vddh a3n vss rppd w=0.5u l=5.24u
XM3c a3p a3n cross3 vss sg13_lv_nmos w=1u l=0.13u
XM3d a3n a3p cross3 vss sg13_lv_nmos w=1u l=0.13u
XM3x cross3 nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4

* predriver: 20 units, 1.8 kohm
XM4a a4n a3p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4b a4p a3n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4t tail4 nb vss vss sg13_lv_nmos w=20u l=0.5u ng=20
XR4a vddh a4p vss rppd w=0.5u l=3.15u
XR4b vddh a4n vss rppd w=0.5u l=3.15u

* output stage: 40 units (0.45 mA), 650 ohm for 0.26 V a side into 40 fF and conv
XM5a outn a4p tail5 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM5b outp a4n tail5 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM5t tail5 nb vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XR5a vddh outp vss rppd w=2u l=4.55u
XR5b vddh outn vss rppd w=2u l=4.55u
.ends duiker_lim
