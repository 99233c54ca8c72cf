* duiker_buf: CML clock buffer driving the polyphase filter (junction areas from w and ng, as=0)
.subckt duiker_buf vdd vss clkp clkn nb pda bp bn

* input pair, 1 mA a side at balance
XM1 bn clkp tail vss sg13_lv_nmos w=24u l=0.13u ng=8
XM2 bp clkn tail vss sg13_lv_nmos w=24u l=0.13u ng=8

* tail, 160 bias units (2 mA)
XM3 tail nb vss vss sg13_lv_nmos w=160u l=0.5u ng=160

* power-down header over both loads: the wide tail alone leaks some 3.6 uA at fast_hot with
* its gate at 0 V, and far less under an off header. A footer would take its drop off the
* tail's gate drive and cost 20% of the tail current; the header only lowers the output
* common mode, by about 50 mV at 80u.
XMH top pda vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16

* loads, 175 ohm: output common mode vdd - 0.175 V
XR1 top bp vss rppd w=4u l=2.45u
XR2 top bn vss rppd w=4u l=2.45u

* estimated wire to the filter
Cwp bp vss 10f
Cwn bn vss 10f
.ends duiker_buf
