* duiker_charge: one pulse a clk period through R_u or R_d, one in four while fine (as=0: kit junction areas)
.subckt duiker_charge vdd vss up dn en fine clk vq

* phase counter: two TSPC flip-flops in a twisted ring, each stores the complement of its input
* on the rising clk edge; fine low clears the ring to A = B = 0 within two periods
XMa1 ax bn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa2 xa clk ax vdd sg13_lv_pmos w=0.3u l=0.13u
XMa3 xa bn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa4 ya clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa5 ya xa ay vss sg13_lv_nmos w=0.3u l=0.13u
XMa6 ay clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa7 qa ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa8 qa clk aq vss sg13_lv_nmos w=0.3u l=0.13u
XMa9 aq ya vss vss sg13_lv_nmos w=0.3u l=0.13u

* B takes the complement of A while fine is high; the fine device in the second stage holds yb
* high, so B = 0, while fine is low
XMb1 bx qa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb2 xb clk bx vdd sg13_lv_pmos w=0.3u l=0.13u
XMb3 xb qa vss vss sg13_lv_nmos w=0.3u l=0.13u
XMb4 yb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb5 yb xb bf vss sg13_lv_nmos w=0.3u l=0.13u
XMb6 bf fine by vss sg13_lv_nmos w=0.3u l=0.13u
XMb7 by clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMb8 qb yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb9 qb clk bq vss sg13_lv_nmos w=0.3u l=0.13u
XMb10 bq yb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMn1 bn qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMn2 bn qb vss vss sg13_lv_nmos w=0.3u l=0.13u

* a = NAND(clk, en, ya, bn): ya is the complement of A while clk is high, so a falls only in
* state A = B = 0, every period while fine is low and every fourth while it is high
XMg1 a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg2 a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg3 a ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMg4 a bn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMg5 a en g1 vss sg13_lv_nmos w=0.6u l=0.13u
XMg6 g1 ya g2 vss sg13_lv_nmos w=0.6u l=0.13u
XMg7 g2 bn g3 vss sg13_lv_nmos w=0.6u l=0.13u
XMg8 g3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u

* delay chain
XMc1 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMc2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMc3 x b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMc4 x b vss vss sg13_lv_nmos w=0.5u l=0.13u

* p = NOR(clk, x), high for three gate delays after clk falls
* The series pull-up is wide so that p reaches the rail before x ends it.
XMp1 pm clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMp2 p x pm vdd sg13_lv_pmos w=2u l=0.13u
XMp3 p clk vss vss sg13_lv_nmos w=1u l=0.13u
XMp4 p x vss vss sg13_lv_nmos w=1u l=0.13u

* up gate, gp = NAND(p, up)
XMu1 gp p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMu2 gp up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMu3 gp p gm vss sg13_lv_nmos w=0.5u l=0.13u
XMu4 gm up vss vss sg13_lv_nmos w=0.5u l=0.13u

* up switch at vdd, small to keep nu light, under a header on the same gate
* The two off devices in series leak far less than one (l=0.3u for the header), so the idle
* charge bus no longer creeps up to vdd through R_u in a long power-down.
XMhu hu gp vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMsu nu gp hu vdd sg13_lv_pmos w=1u l=0.13u

* down switch at vss, data device next to R_d
* dn sits at the resistor end so that the node between the two devices
* empties into vq through a fully on device (its source is near vss).
XMsd ns p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsn nd dn ns vss sg13_lv_nmos w=0.5u l=0.13u

* R_u 25 kohm sits at the minimum of pulse charge plus dumped nu charge
* R_d 13.5 kohm, with half-width down devices, puts equal steps near vc = 0.47 V at typ
XRu nu vq vss rppd w=0.5u l=36u
XRd nd vq vss rppd w=0.5u l=26u
.ends duiker_charge
