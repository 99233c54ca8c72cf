* duiker_charge: one pulse a clk period through R_u or R_d, half a period while coarse, one in four while fine (as=0: kit junction areas)
.subckt duiker_charge vdd vss up dn en coarse fine clk vq

* phase counter: a twisted ring of two TSPC flip-flops, each storing the complement of its
* input on the rising clk edge, so qa and qb hold J1 and not J2 of a four-state Johnson count.
* The pulse fires only in state J = 00 (qa low, qb high). While fine is low the fine device in
* the first flip-flop holds its second stage high, so qa = 0, qb = 1, and the path fires every
* period from the next one.
XMra1 ax dn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMra2 xa clk ax vdd sg13_lv_pmos w=0.3u l=0.13u
XMra3 xa dn2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMra4 ya clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMra5 ya xa af vss sg13_lv_nmos w=0.3u l=0.13u
XMra6 af fine ay vss sg13_lv_nmos w=0.3u l=0.13u
XMra7 ay clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMra8 qa ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMra9 qa clk aq vss sg13_lv_nmos w=0.3u l=0.13u
XMra10 aq ya vss vss sg13_lv_nmos w=0.3u l=0.13u

XMrb1 bx qa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMrb2 xb clk bx vdd sg13_lv_pmos w=0.3u l=0.13u
XMrb3 xb qa vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrb4 yb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMrb5 yb xb by vss sg13_lv_nmos w=0.3u l=0.13u
XMrb6 by clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrb7 qb yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMrb8 qb clk bq vss sg13_lv_nmos w=0.3u l=0.13u
XMrb9 bq yb vss vss sg13_lv_nmos w=0.3u l=0.13u

XMn1 dn2 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMn2 dn2 qb vss vss sg13_lv_nmos w=0.3u l=0.13u

* a = NAND(clk, en, ya, qb): ya is the complement of qa while clk is high, so a falls only in
* state J = 00, every period while fine is low and every fourth while it is high
XMg1 a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg2 a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg3 a ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMg4 a qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMg5 a en g1 vss sg13_lv_nmos w=0.6u l=0.13u
XMg6 g1 ya g2 vss sg13_lv_nmos w=0.6u l=0.13u
XMg7 g2 qb g3 vss sg13_lv_nmos w=0.6u l=0.13u
XMg8 g3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u

* coarse gear: seen flags, fu_b low once an up pulse has fired and fd_b once a down pulse
* has, both cleared while en is low
* A pulse cannot change its own gear. It sets the flag of its own direction, and s reads only
* the other one, so the gear drops on the first decision unlike one before it and stays down
* until en falls. The keepers are weak so that the set stack and the en pull-up win.
XMfu1 fu_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfu2 fu_b up fum vss sg13_lv_nmos w=0.6u l=0.13u
XMfu3 fum p vss vss sg13_lv_nmos w=0.6u l=0.13u
XMfu4 fu fu_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMfu5 fu fu_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMfu6 fu_b fu vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMfu7 fu_b fu vss vss sg13_lv_nmos w=0.15u l=0.5u

XMfd1 fd_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfd2 fd_b dn fdm vss sg13_lv_nmos w=0.6u l=0.13u
XMfd3 fdm p vss vss sg13_lv_nmos w=0.6u l=0.13u
XMfd4 fd fd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMfd5 fd fd_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMfd6 fd_b fd vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMfd7 fd_b fd vss vss sg13_lv_nmos w=0.15u l=0.5u

* s = NAND(en, coarse, fu_b + up, fd_b + dn), low while the gear runs
* Sized to settle within 0.3 ns of a decision at slow_cold, well inside the half period
* between the comparator's edge and the pulse.
XMs1 s en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs2 s coarse vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3 su fu_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMs4 s up su vdd sg13_lv_pmos w=0.8u l=0.13u
XMs5 sd fd_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMs6 s dn sd vdd sg13_lv_pmos w=0.8u l=0.13u
XMs7 s en s1 vss sg13_lv_nmos w=0.5u l=0.13u
XMs8 s1 coarse s2 vss sg13_lv_nmos w=0.5u l=0.13u
XMs9 s2 fu_b s3 vss sg13_lv_nmos w=0.5u l=0.13u
XMs10 s2 up s3 vss sg13_lv_nmos w=0.5u l=0.13u
XMs11 s3 fd_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs12 s3 dn vss vss sg13_lv_nmos w=0.5u l=0.13u

* delay chain
XMc1 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMc2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMc3 x b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMc4 x b vss vss sg13_lv_nmos w=0.5u l=0.13u

* p = NOR(clk, x s): high for three gate delays after clk falls, or, while s is low, for the
* whole low half of clk, which sets the coarse step whatever the corner's gate delay
* The series pull-up is wide so that p reaches the rail before x ends it. At 2.3 um it also
* carries the flags' set devices, and the tracking steps stay within 5% of a cell without the
* gear. The s device under the x device is three times as wide, so x ends a tracking pulse
* nearly as fast as alone.
XMp1 pm clk vdd vdd sg13_lv_pmos w=2.3u l=0.13u
XMp2 p x pm vdd sg13_lv_pmos w=2.3u l=0.13u
XMp5 p s pm vdd sg13_lv_pmos w=0.5u l=0.13u
XMp3 p clk vss vss sg13_lv_nmos w=1u l=0.13u
XMp4 p x pn vss sg13_lv_nmos w=1u l=0.13u
XMp6 pn s vss vss sg13_lv_nmos w=3u l=0.13u

* up gate, gp = NAND(p, up)
XMu1 gp p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMu2 gp up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMu3 gp p gm vss sg13_lv_nmos w=0.5u l=0.13u
XMu4 gm up vss vss sg13_lv_nmos w=0.5u l=0.13u

* up switch at vdd under a header on the same gate
* The two off devices in series leak far less than one (l=0.3u for the header), so the idle
* charge bus no longer creeps up to vdd through R_u in a long power-down.
XMhu hu gp vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMsu nu gp hu vdd sg13_lv_pmos w=1u l=0.13u

* down switch at vss, data device next to R_d
* dn sits at the resistor end so that the node between the two devices
* empties into vq through a fully on device (its source is near vss).
XMsd ns p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsn nd dn ns vss sg13_lv_nmos w=0.5u l=0.13u

* R_u 18.7 kohm makes up for the header's resistance: up and down within 2% at vc = 0.45 V at typ
* R_d 13.5 kohm with 0.5 um down devices, which dump half the junction charge of 1 um ones
XRu nu vq vss rppd w=0.5u l=36u
XRd nd vq vss rppd w=0.5u l=26u
.ends duiker_charge
