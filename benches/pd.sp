duiker pd: analog supply current in power-down, bias and clocks off
.include ../cells/duiker_analog.spice
.include harness.inc

* pd held from the start: the sequencer keeps pda high, en low and every state switch open
* clocks stopped low: no pulse sources, so the step grows while nothing moves
vclk_raw clk_raw 0 0
vcmp_raw cmp_raw 0 0
vseq_raw seq_raw 0 0
vgate gate 0 0
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vpd pd 0 {vdd}
vrefresh refresh 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 0
vcode6 code6 0 0

* held states across the window; the kit's cap_cmim keeps its charge on an inner node behind
* 55 mohm, which gets the state too
.ic v(xdut.xstate.s2)=0.3 v(xdut.xstate.xc2.1)=0.3 v(xdut.xstate.s18)=0.4 v(xdut.xstate.xc18.1)=0.4

* KLU and a relaxed tolerance keep the whole circuit within its CPU budget; the time-step check
* is recorded in doc/notes/time-step.md
* rshunt (1 Tohm a node) gives the held state nodes a path in the operating point; it adds
* 0.5 pA at 0.5 V, a thousandth of the droop budget.
.option klu xtrtol=7 reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save i(vdd) v(pda)
tran 1n 2u
meas tran pda_low min v(pda) from=1u to=2u
meas tran iavg avg i(vdd) from=1u to=2u
if pda_low < 0.5
  echo "pd: pda low in the window"
  quit 1
end
let current = -iavg * 1e6
echo "current_ua = $&current"
.endc
.end
