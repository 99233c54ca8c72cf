* duiker_cmp: static preamplifier on vdet against vref, StrongARM latch, NAND latch (as=0: kit junction areas)
.subckt duiker_cmp vdd vss vdetp vdetn vrefp vrefn clk up dn nb pb

* preamplifier tails: about 108 uA each from nb
* At 0.8 um the mirrored current stays within 2% across corners; the 0.5 um unit gave
* 175 uA at slow_cold and 228 uA at fast_hot for both, and the loads' drop followed it fourfold.
XMtailp tailp nb vss vss sg13_lv_nmos w=10u l=0.8u ng=5
XMtailn tailn nb vss vss sg13_lv_nmos w=10u l=0.8u ng=5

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
* The PMOS bleeds carry about 77 uA of each side's 108 uA, within 2% across corners,
* so the rppd loads of about 8.7 kohm drop 0.25 to 0.27 V at every corner: gain 3.3
* at typ, 4.1 at slow_cold and 2.5 at fast_hot. A larger drop puts the input devices
* in triode under the latch's kick at fast_hot; a smaller one leaves the bleeds in triode.
* 216 um2 a bleed keeps its share of the offset near 0.06 mV.
XMbp ap pb vdd vdd sg13_lv_pmos w=72u l=3u ng=8
XMbn an pb vdd vdd sg13_lv_pmos w=72u l=3u ng=8
XRap vdd ap vss rppd w=4u l=130u
XRan vdd an vss rppd w=4u l=130u

* latch tail: the clock switch alone
* Over a 410 uA source the latch had not resolved +/-0.78 mV by the end of the half
* period at slow_cold, and the NAND latch held the previous decision: hysteresis
* (cmp-latch-resolution.md). Switched straight to vss it leaves +/-0.14 mV.
XMltail ls clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2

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
