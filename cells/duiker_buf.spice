* duiker_buf: CML clock buffer driving the polyphase filter (junction areas from w and ng, as=0)
.subckt duiker_buf vdd vss clkp clkn nb bp bn

* input pair, 1 mA a side at balance
XM1 bn clkp tail vss sg13_lv_nmos w=24u l=0.13u ng=8
XM2 bp clkn tail vss sg13_lv_nmos w=24u l=0.13u ng=8

* tail, 160 bias units (2 mA)
XM3 tail nb vss vss sg13_lv_nmos w=160u l=0.5u ng=160

* loads, 175 ohm: output common mode vdd - 0.175 V
XR1 vdd bp vss rppd w=4u l=2.45u
XR2 vdd bn vss rppd w=4u l=2.45u

* estimated wire to the filter
Cwp bp vss 10f
Cwn bn vss 10f
.ends duiker_buf
