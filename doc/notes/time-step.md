# Time step of the whole-circuit benches

The whole circuit (294 MOS with the sequencer under d_cosim) ran at about 3 ps a step with a 4 ps
maximum step, the default tolerances and XSPICE's reduced trtol: 300 ns of cal took 24 CPU-minutes
(108,000 points, about 14 ms a point, most of it in the PSP evaluations). That puts one cal run near
80 CPU-minutes and CI far past its time.

The whole-circuit decks therefore set `.option klu xtrtol=7 reltol=1e-3` and a 10 ps maximum step.
Over the same 60 ns of start-up (scratch runs, typ) the CPU time went from 172 s (10 ps, reltol
1e-4, no KLU) to 136 s with KLU and 95 s with KLU and reltol 1e-3; relock (600 ns) now takes about
21 CPU-minutes and cal (960 ns) about 35.

Halving check, as far as it was run: over a 10 ns window at a fixed vc (the loop's trajectory agreed
to 0.1 mV of vc between the runs), the output phase against clk_in was 45.62 deg with a 10 ps
maximum step and 46.30 deg with 4 ps. The absolute phase therefore moves by about 0.7 deg, far more
than the 0.05 deg wanted. The phase error that cal reports is taken after removing the mean of the
four codes, and relock and wake compare the circuit with its own earlier phase, so a delay error
common to all codes leaves those figures; whether the difference between codes moves by less than
0.05 deg has not been checked yet, because each halved cal run costs about 70 CPU-minutes. Until
it is, the cal, relock and wake figures carry this caveat. The amp bench (2 ps maximum step) moved
by 0.006 deg or less when halved.
