* duiker_cmp: static preamplifier on vdet against vref, StrongARM latch, NAND latch (as=0: kit junction areas)
.subckt duiker_cmp vdd vss vdetp vdetn vrefp vrefn clk up dn nb pb

* preamplifier tails, 8 units of nb each: 100 uA
XMtailp tailp nb vss vss sg13_lv_nmos w=8u l=0.5u ng=8
XMtailn tailn nb vss vss sg13_lv_nmos w=8u l=0.5u ng=8

* input pairs: vdetp against vrefp, vrefn against vdetn, each on its own tail
* Each pair sees two gates that differ by vdet - vref at lock, so it works at its
* centre whatever vref, and the two pairs take the common-mode difference between
* vdet and vref with opposite signs. Two pairs of (vdetp, vdetn) and (vrefp, vrefn)
* on one tail moved the trip point by about 0.15 vref with the string's centre
* 19 mV under the detector's common mode.
* 192 um2 a device gives 0.28 mV of threshold sigma, 0.56 mV for all four. The
* long channel lifts Vgs, which leaves the drains room under the kickback from
* the latch; with 96u/1.5u devices the drains touched triode on every clock and
* the vdet and vref pairs took unequal kicks at +/-160 mV.
XMdetp an vdetp tailp vss sg13_lv_nmos w=64u l=3u ng=8
XMrefp ap vrefp tailp vss sg13_lv_nmos w=64u l=3u ng=8
XMdetn ap vdetn tailn vss sg13_lv_nmos w=64u l=3u ng=8
XMrefn an vrefn tailn vss sg13_lv_nmos w=64u l=3u ng=8

* preamplifier loads
* The PMOS bleeds carry about three quarters of each side's 100 uA, so the
* rppd loads can be about 9 kohm for a drop of about 0.25 V: gain 3.6 at typ,
* 2.1 at fast_hot, where the drop must stay under the input devices' Vgs.
* 216 um2 a bleed keeps its share of the offset near 0.06 mV.
XMbp ap pb vdd vdd sg13_lv_pmos w=72u l=3u ng=8
XMbn an pb vdd vdd sg13_lv_pmos w=72u l=3u ng=8
XRap vdd ap vss rppd w=4u l=135u
XRan vdd an vss rppd w=4u l=135u

* latch tail: clock switch over a 350 uA source
* The source keeps the common node up while the inputs integrate, which
* raises their gm/Id and so the gain ahead of the cross pairs. A smaller source
* kicks the preamplifier less but decides too late at slow_cold.
XMltail ls clk ltail vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlsrc ltail nb vss vss sg13_lv_nmos w=28u l=0.5u ng=28

* latch inputs, 12 um2 a device: 1.1 mV, divided by the preamplifier's gain
XMlinp xp ap ls vss sg13_lv_nmos w=24u l=0.5u ng=6
XMlinn xn an ls vss sg13_lv_nmos w=24u l=0.5u ng=6

* latch cross pairs: ap above an pulls lp low
* 4.8 um2 NMOS: at 1.6 um2 the NMOS pair set most of the offset
XMlnp lp ln xp vss sg13_lv_nmos w=12u l=0.4u ng=3
XMlnn ln lp xn vss sg13_lv_nmos w=12u l=0.4u ng=3
XMlpp lp ln vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2
XMlpn ln lp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2

* latch reset
XMrlp lp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrln ln clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrxp xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrxn xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u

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

* wire estimates
Cwtailp tailp vss 10f
Cwtailn tailn vss 10f
Cwap ap vss 8f
Cwan an vss 8f
Cwls ls vss 5f
Cwxp xp vss 3f
Cwxn xn vss 3f
Cwlp lp vss 3f
Cwln ln vss 3f
.ends duiker_cmp
