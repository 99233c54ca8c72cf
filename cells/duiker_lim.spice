* duiker_lim: CML limiter with an offset-cancelling loop, used in the output path and the reference path
.subckt duiker_lim vdd vss inp inn nb pda outp outn
* conv squares the signal behind this cell, so the limiter only has to give it a clean,
* amplitude-independent edge. The six stages are DC-coupled and have no cross-coupled pairs.
* One loop takes out their offsets and the offset of the node that drives inp/inn: the
* predriver's outputs are low-passed, and a pair on the input loads pulls the input back.

* load header, off with pda: the tails alone leak microamperes at fast_hot with nb at 0 V
XMH vddh pda vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12

* input pole, about 60 fF a side with stage one's gates and the correction pair's drains
* It sits in both paths (the summing node and the detector's mux) and takes the filter's
* third harmonic down before the first stage switches.
XCip inp vss cap_cmim w=4.5u l=4.5u
XCin inn vss cap_cmim w=4.5u l=4.5u

* Small pairs and high loads give more gain at 2.4 GHz for the current than wide pairs,
* because each node is loaded mostly by the next gate.

* Stages one to four carry more current than typ needs, so that the chain still limits at
* ss, 1.08 V and 105 C, where each stage loses gain to mobility and tail headroom.

* stage one: 9 units, 6 kohm
* The loop removes its offset, so its pair is sized for gm at its current.
XM1a a1n inp tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1b a1p inn tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1t tail1 nb vss vss sg13_lv_nmos w=9u l=0.5u ng=9
XR1a vddh a1p vss rppd w=0.5u l=10.49u
XR1b vddh a1n vss rppd w=0.5u l=10.49u

* stage two: 12 units, 4.5 kohm
* Its offset over stage one's gain is what the loop leaves at the input, so its pair is
* twice the area of a 2u one (7.6 mV sigma).
XM2a a2n a1p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2b a2p a1n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2t tail2 nb vss vss sg13_lv_nmos w=12u l=0.5u ng=12
XR2a vddh a2p vss rppd w=0.5u l=7.87u
XR2b vddh a2n vss rppd w=0.5u l=7.87u

* stages three and four: 18 units, 3 kohm
* Two of them make up the gain the cross-coupled pairs gave.
XM3a a3n a2p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3b a3p a2n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3t tail3 nb vss vss sg13_lv_nmos w=18u l=0.5u ng=18
XR3a vddh a3p vss rppd w=0.5u l=5.24u
XR3b vddh a3n vss rppd w=0.5u l=5.24u

XM4a a4n a3p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4b a4p a3n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4t tail4 nb vss vss sg13_lv_nmos w=18u l=0.5u ng=18
XR4a vddh a4p vss rppd w=0.5u l=5.24u
XR4b vddh a4n vss rppd w=0.5u l=5.24u

* predriver: 20 units, 2.2 kohm, 0.55 V a side
XM5a a5n a4p tail5 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM5b a5p a4n tail5 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM5t tail5 nb vss vss sg13_lv_nmos w=20u l=0.5u ng=20
XR5a vddh a5p vss rppd w=0.5u l=3.96u
XR5b vddh a5n vss rppd w=0.5u l=3.96u

* output stage: 40 units (0.5 mA), 1 kohm for 0.5 V a side into 40 fF and conv
* At 650 ohm the stage lost gain into its load at every corner, and at ss, 1.08 V, 105 C
* the output fell to 80 mV of fundamental.
XM6a outn a5p tail6 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM6b outp a5n tail6 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM6t tail6 nb vss vss sg13_lv_nmos w=40u l=0.5u ng=40
XR6a vddh outp vss rppd w=2u l=7.42u
XR6b vddh outn vss rppd w=2u l=7.42u

* offset loop: low-pass of the predriver's outputs
* The loop senses the predriver, whose swing is larger than the output's, for more gain in
* clock. 100 kohm a side and 0.5 pF across put the pole near 1.6 MHz and the loop's unity
* gain near 50 MHz. The capacitor is across the pair only, so the gates' common mode follows
* the predriver at once and a wake does not wait on it.
XRFa a5p fp vss rppd w=0.5u l=175u
XRFb a5n fn vss rppd w=0.5u l=175u
XCF fp fn cap_cmim w=18.3u l=18.3u

* offset loop: correction pair on the input loads, 12 units (0.15 mA), about +/-120 mV
* A high a5p pulls inp down, which is negative feedback through five non-inverting stages.
* Wide and short for gm near 1.2 mS a side, so the loop's gain in clock is about 10.
XMFa inp fp tailf vss sg13_lv_nmos w=20u l=0.13u ng=4
XMFb inn fn tailf vss sg13_lv_nmos w=20u l=0.13u ng=4
XMFt tailf nb vss vss sg13_lv_nmos w=12u l=0.5u ng=12
.ends duiker_lim
