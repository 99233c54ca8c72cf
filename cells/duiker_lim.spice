* duiker_lim: CML limiter, used in the output path and the reference path
.subckt duiker_lim vdd vss inp inn nb pda outp outn
* conv squares the signal behind this cell, so the limiter only has to give it a clean,
* amplitude-independent edge. The cross-coupled pair in stage two must keep gm R below 1
* at every corner, or the stage latches and shows hysteresis.

* load header, off with pda: the tails alone leak microamperes at fast_hot with nb at 0 V;
* 48u drops a few tens of millivolts at 1.4 mA
XMH vddh pda vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12

* stage one: 12 bias units (0.15 mA), 3.3 kohm
XM1a a1n inp tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1b a1p inn tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1t tail1 nb vss vss sg13_lv_nmos w=12u l=0.5u ng=12
XR1a vddh a1p vss rppd w=0.5u l=6.15u
XR1b vddh a1n vss rppd w=0.5u l=6.15u

* stage two: 16 units (0.2 mA), 2.7 kohm, with negative conductance of 6 units
XM2a a2n a1p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2b a2p a1n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2t tail2 nb vss vss sg13_lv_nmos w=16u l=0.5u ng=16
XR2a vddh a2p vss rppd w=0.5u l=5.0u
XR2b vddh a2n vss rppd w=0.5u l=5.0u
XM2c a2p a2n cross2 vss sg13_lv_nmos w=1u l=0.13u
XM2d a2n a2p cross2 vss sg13_lv_nmos w=1u l=0.13u
XM2x cross2 nb vss vss sg13_lv_nmos w=6u l=0.5u ng=6

* predriver: 24 units (0.3 mA), 1.6 kohm
XM3a a3n a2p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3b a3p a2n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3t tail3 nb vss vss sg13_lv_nmos w=24u l=0.5u ng=24
XR3a vddh a3p vss rppd w=0.5u l=2.9u
XR3b vddh a3n vss rppd w=0.5u l=2.9u

* output stage: 56 units (0.7 mA), 400 ohm for 0.28 V a side into 40 fF and conv
XM4a outn a3p tail4 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM4b outp a3n tail4 vss sg13_lv_nmos w=5u l=0.13u ng=2
XM4t tail4 nb vss vss sg13_lv_nmos w=56u l=0.5u ng=56
XR4a vddh outp vss rppd w=2u l=2.9u
XR4b vddh outn vss rppd w=2u l=2.9u
.ends duiker_lim
