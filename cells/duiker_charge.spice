* duiker_charge: one pulse a clk period through R_u or R_d (as=0: kit junction areas)
.subckt duiker_charge vdd vss up dn en clk vq

* delay chain, en = 0 holds a high and the pulse off
XMa1 a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMa2 a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMa3 a clk am vss sg13_lv_nmos w=0.5u l=0.13u
XMa4 am en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb1 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMb2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMx1 x b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMx2 x b vss vss sg13_lv_nmos w=0.5u l=0.13u

* p = NOR(clk, x), high for three gate delays after clk falls
* The series pull-up is wide so that p reaches the rail before x ends it.
XMp1 pm clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMp2 p x pm vdd sg13_lv_pmos w=2u l=0.13u
XMp3 p clk vss vss sg13_lv_nmos w=1u l=0.13u
XMp4 p x vss vss sg13_lv_nmos w=1u l=0.13u

* up gate, gp = NAND(p, up)
XMg1 gp p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg2 gp up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMg3 gp p gm vss sg13_lv_nmos w=0.5u l=0.13u
XMg4 gm up vss vss sg13_lv_nmos w=0.5u l=0.13u

* up switch at vdd, small to keep nu light
XMsu nu gp vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* down switch at vss, data device next to R_d
* dn sits at the resistor end so that the node between the two devices
* empties into vq through a fully on device (its source is near vss).
XMsd ns p vss vss sg13_lv_nmos w=1u l=0.13u
XMsn nd dn ns vss sg13_lv_nmos w=1u l=0.13u

* R_u 25 kohm sits at the minimum of pulse charge plus dumped nu charge
* R_d 11.5 kohm matches the down step to the up step at vc = 0.35 V
XRu nu vq vss rppd w=0.5u l=48u
XRd nd vq vss rppd w=0.5u l=22u
.ends duiker_charge
