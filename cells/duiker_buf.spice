* duiker_buf: linear CML clock buffer driving the polyphase filter (junction areas from w and ng, as=0)
.subckt duiker_buf vdd vss clkp clkn nb pda bp bn

* input low-pass, two RC sections
* The detector switches on zero crossings, and the clock's third harmonic moves those of I and Q
* apart after the filter. The pair therefore amplifies a rounded clock and stays out of full
* steering, which cuts the third harmonic at bp, bn about four times against a switching pair.
XRi1 clkp x1p vss rppd w=2u l=1.05u
XRi2 clkn x1n vss rppd w=2u l=1.05u
XC1a x1p x1n cap_cmim w=5.77u l=5.77u
XC1b x1n x1p cap_cmim w=5.77u l=5.77u
XRg1 x1p gp vss rppd w=1u l=1.05u
XRg2 x1n gn vss rppd w=1u l=1.05u
XC2a gp gn cap_cmim w=3.65u l=3.65u
XC2b gn gp cap_cmim w=3.65u l=3.65u

* input pair, 1 mA a side at balance; 12u keeps it linear over the rounded clock
XM1 bn gp tail vss sg13_lv_nmos w=12u l=0.13u ng=4
XM2 bp gn tail vss sg13_lv_nmos w=12u l=0.13u ng=4

* tail, 168 bias units (2 mA measured)
XM3 tail nb vss vss sg13_lv_nmos w=168u l=0.5u ng=168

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
