* duiker_cmp: static preamplifier on vdet against vref, StrongARM latch, NAND latch (as=0: kit junction areas)
.subckt duiker_cmp vdd vss vdetp vdetn vrefp vrefn clk up dn nb

* preamplifier tail
XMtail tail nb vss vss sg13_lv_nmos w=16u l=0.5u ng=16
* 16 units of nb: 200 uA

* input pairs on one tail, pair 2 crossed
* 96 um2 a device: 3.9 mV um Pelgrom gives 0.56 mV a pair, 0.8 mV for both pairs
XMdetp an vdetp tail vss sg13_lv_nmos w=96u l=1u ng=16
XMdetn ap vdetn tail vss sg13_lv_nmos w=96u l=1u ng=16
XMrefp ap vrefp tail vss sg13_lv_nmos w=96u l=1u ng=16
XMrefn an vrefn tail vss sg13_lv_nmos w=96u l=1u ng=16

* preamplifier loads
* About 3.1 kohm: 0.3 V drop at 100 uA leaves the input devices 0.2 V of drain
* voltage above the tail node. Headroom caps the gain near 2.8 at typ, since each
* load carries the current of two devices.
XRap vdd ap vss rppd w=4u l=48u
XRan vdd an vss rppd w=4u l=48u

* latch tail and inputs
XMltail ltail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlinp xp ap ltail vss sg13_lv_nmos w=16u l=0.5u ng=4
XMlinn xn an ltail vss sg13_lv_nmos w=16u l=0.5u ng=4
* 8 um2 a device: about 2 mV a pair, divided by the preamplifier's gain

* latch cross pairs: ap above an pulls lp low
XMlnp lp ln xp vss sg13_lv_nmos w=4u l=0.4u
XMlnn ln lp xn vss sg13_lv_nmos w=4u l=0.4u
XMlpp lp ln vdd vdd sg13_lv_pmos w=4u l=0.4u
XMlpn ln lp vdd vdd sg13_lv_pmos w=4u l=0.4u
* 1.6 um2 a device: at 0.4 um2 the cross pairs added about 2 mV in some samples

* latch reset
XMrlp lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrln ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* NAND latch holds the decision through reset
* lp and ln drive only devices with a source on a rail, so their loads do not depend
* on the held state. With them in the middle of the stacks the held state gave 3.4 mV of hysteresis.
XMupa up ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMupb up dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMupc up dn upm vss sg13_lv_nmos w=0.6u l=0.13u
XMupd upm ln vss vss sg13_lv_nmos w=0.6u l=0.13u
XMdna dn lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMdnb dn up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMdnc dn up dnm vss sg13_lv_nmos w=0.6u l=0.13u
XMdnd dnm lp vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends duiker_cmp
