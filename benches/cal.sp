duiker cal: whole circuit and sequencer, codes 2, 46, 82 and 126 in turn
.include ../cells/duiker_analog.spice
.include harness.inc

* schedule: reset released at 10 ns, code 2 to t1, then 46, 82 and 126 for 230 ns each
.param t1 = 270n t2 = 500n t3 = 730n
* raw clocks, 0 to 1 V
vclk_raw clk_raw 0 pulse(0 1 0 30p 30p 178.3p 416.67p)
vcmp_raw cmp_raw 0 pulse(0 1 0.1n 50p 50p 783.3p 1.6667n)
vseq_raw seq_raw 0 pulse(0 1 1n 50p 50p 3.2833n 6.6667n)
vgate gate 0 1
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vpd pd 0 0
vrefresh refresh 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode3 code3 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode4 code4 0 pwl(0 0 {t2} 0 {t2 + 50p} {vdd})
vcode5 code5 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode6 code6 0 pwl(0 0 {t2} 0 {t2 + 50p} {vdd})

* Presets: the four cells start near their lock points, so the run spends its time locked and not
* slewing. The values are the lock points of an earlier cal run at typ (vc where vdet met vref),
* moved with the vc window by 1.9 V/V of vdd at the other corners; the loop corrects the rest.
.param vshift = {1.9 * (vdd - 1.2)}
.param vs2 = {0.335 + vshift} vs14 = {0.533 + vshift} vs18 = {0.499 + vshift} vs30 = {0.747 + vshift}
.ic v(xdut.xstate.s2) = {vs2} v(xdut.xstate.s14) = {vs14}
.ic v(xdut.xstate.s18) = {vs18} v(xdut.xstate.s30) = {vs30}

* KLU and a relaxed tolerance keep the whole circuit within its CPU budget; the time-step check
* is recorded in doc/notes/time-step.md
* rshunt (1 Tohm a node) gives the held state nodes a path in the operating point; it adds
* 0.5 pA at 0.5 V, a thousandth of the droop budget.
.option klu xtrtol=7 reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn) v(clkp) v(clkn) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4)
save v(code5) v(code6) i(vdd) v(xdut.vc) v(dec) v(en) v(xdut.vdetp) v(xdut.vdetn)
save v(xdut.vrefp) v(xdut.vrefn)
tran 1p 960n 0 10p
wrdata cal.txt v(outp) v(outn) v(clkp) v(clkn) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) i(vdd)
wrdata cal_loop.txt v(xdut.vc) v(xdut.vdetp)-v(xdut.vdetn) v(xdut.vrefp)-v(xdut.vrefn) v(en) v(dec) v(lock)
.endc
.end
