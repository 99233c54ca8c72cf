* duiker_conv: CML to rail-to-rail CMOS for one XOR level
.subckt duiker_conv vdd vss inp inn pda a ab

* supply header, off with pda
XMH vddc pda vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XCD vddc vss cap_cmim w=12u l=12u

* coupling, 54 fF against about 4 fF of gate
XCp gp inp cap_cmim w=6u l=6u
XCn gn inn cap_cmim w=6u l=6u

* self-biased first inverters; 20 kohm feedback, short enough that the resistor's own
* capacitance leaves the first stage its gain (a 50 kohm rppd did not), and 1.1 ns with the
* coupling capacitor
XM1pn b1n gp vss vss sg13_lv_nmos w=2u l=0.13u
XM1pp b1n gp vddc vddc sg13_lv_pmos w=4u l=0.13u
XR1p gp b1n vss rppd w=0.5u l=33u
XM1nn b1p gn vss vss sg13_lv_nmos w=2u l=0.13u
XM1np b1p gn vddc vddc sg13_lv_pmos w=4u l=0.13u
XR1n gn b1p vss rppd w=0.5u l=33u

* second inverters
XM2pn b2p b1n vss vss sg13_lv_nmos w=3u l=0.13u
XM2pp b2p b1n vddc vddc sg13_lv_pmos w=6u l=0.13u
XM2nn b2n b1p vss vss sg13_lv_nmos w=3u l=0.13u
XM2np b2n b1p vddc vddc sg13_lv_pmos w=6u l=0.13u

* output stages into the XOR gates: PMOS pull-ups, and PMOS pull-downs driven from the other
* side, which stop one threshold above ground
* With rail-to-rail levels the two XOR levels cross at VDD/2, where the stacked pairs cannot
* carry the tail current and the tails fall into triode. A low level of one PMOS threshold
* keeps the crossings near 0.8 V and still turns the pairs off.
XM3pu ab b2p vddc vddc sg13_lv_pmos w=8u l=0.13u ng=2
XM3pd vss b2n ab vddc sg13_lv_pmos w=16u l=0.13u ng=4
XM3nu a b2n vddc vddc sg13_lv_pmos w=8u l=0.13u ng=2
XM3nd vss b2p a vddc sg13_lv_pmos w=16u l=0.13u ng=4
.ends duiker_conv
