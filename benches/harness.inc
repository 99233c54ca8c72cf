* Whole-circuit harness: supplies, clocks, bias, the sequencer and the output load.
* The deck that includes it drives gate (1 V: clocks and bias on), rst_n, pd, refresh and
* code0..code6 (0/vdd), and the raw clocks clk_raw (2.4 GHz, 30 ps edges), cmp_raw (600 MHz,
* 50 ps edges) and seq_raw (150 MHz, 50 ps edges), each 0 to 1 V.

* supplies: vdd is the measured analog supply; vbench feeds the bias source
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bias: 50 uA with 1 Mohm, off with gate
bbias vbench ibias i = 50u * v(gate)
rbias vbench ibias 1meg

* clk_in: 2.4 GHz, 30 ps edges, 300 mV a side at VDD - 0.15, from 50 ohm a side
bclkp clkp_src 0 v = {vdd} - 0.3 + 0.3 * v(clk_raw) * v(gate)
bclkn clkn_src 0 v = {vdd} - 0.3 * v(clk_raw) * v(gate)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* clk_cmp: 600 MHz, 50 ps edges, from 100 ohm; low while gated off
bcmp cmp_src 0 v = {vdd} * v(cmp_raw) * v(gate)
rcmp cmp_src clk_cmp 100

* clk_seq: 150 MHz, 50 ps edges, low while gated off
bseq clk_seq 0 v = {vdd} * v(seq_raw) * v(gate)

* the circuit, the sequencer and the output load (next stage and wire)
xdut vdd 0 clkp clkn ibias clk_cmp pda
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27
+ selb28 selb29 selb30 selb31
+ si sib sq sqb swap swapb ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 en coarse fine
+ outp outn dec dn duiker_analog
.include seq.inc
cloadp outp 0 40f
cloadn outn 0 40f

* the comparator's hold latch starts from a defined state (up)
.ic v(dec) = {vdd} v(dn) = 0
