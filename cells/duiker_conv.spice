* duiker_conv: two CML stages that drive one XOR level with a large swing
.subckt duiker_conv vdd vss inp inn nb pda a ab

* Both stages are CML from nb. A self-biased CMOS inverter sat at its own trip point,
* which at ss, -40 C and 1.08 V is at or below both thresholds, and had no gain at 2.4 GHz.
* The output stage swings about 0.45 V a side from vdd, so the XOR's gates see a high level
* near vdd and a low level that turns its pairs off, as the PMOS output stage gave before.

* load header, off with pda; 16u drops about 20 mV at 0.5 mA
XMH vddc pda vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* gain stage: 12 units (0.15 mA) into 3.3 kohm, small pair to keep the limiter's load light
XM1a cn inp t1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1b cp inn t1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1t t1 nb vss vss sg13_lv_nmos w=12u l=0.5u ng=12
XR1a vddc cp vss rppd w=0.5u l=6.15u
XR1b vddc cn vss rppd w=0.5u l=6.15u

* output stage: 28 units (0.35 mA) into 1.6 kohm, about 0.45 V a side into 25 fF of XOR
* gates and wire; the 6u pair steers fully from the gain stage at slow_cold
XMa ab cp tail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMb a cn tail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMt tail nb vss vss sg13_lv_nmos w=28u l=0.5u ng=28
XRa vddc a vss rppd w=0.5u l=2.9u
XRb vddc ab vss rppd w=0.5u l=2.9u
.ends duiker_conv
