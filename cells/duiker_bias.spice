* duiker_bias: bench current mirrored into one NMOS and one PMOS gate line (as=0: kit junction areas)
.subckt duiker_bias vdd vss ibias pda nb pb

* input diode, 4 units of 1u/0.5u at 12.5 uA each
XMN0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=4

* PMOS line: 4 units pull 50 uA from a 4-unit PMOS diode (2u/0.5u a unit)
XMN1 pb ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=4
XMP0 pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* NMOS line: 200 uA into a 16-unit diode
* The tails hang about 4 pF of gate on nb; 200 uA brings it up in about 10 ns at wake,
* where the bench's 50 uA alone would take about 40 ns.
XMP1 nb pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16
XMN2 nb nb vss vss sg13_lv_nmos w=16u l=0.5u ng=16

* light decoupling: the lines must come up fast at wake
XCn nb vss cap_cmim w=12u l=12u
XCp vdd pb cap_cmim w=8u l=8u

* power-down: nb to vss, pb to vdd, and ibias to vss so that the PMOS line's mirror
* carries none of the current the bench's shunt still feeds into ibias
XMNpd nb pda vss vss sg13_lv_nmos w=4u l=0.13u
XMNib ibias pda vss vss sg13_lv_nmos w=1u l=0.13u
XMIn pdab pda vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIp pdab pda vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPpu pb pdab vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads of the two lines across the macro
Cwn nb vss 100f
Cwp pb vss 100f
.ends duiker_bias
