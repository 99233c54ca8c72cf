# The NMOS bias line took 40 ns to come up at wake

**Seen.** In the first whole-circuit runs the output's fundamental was 20 mV, against about 0.3 V
settled, 30 ns after pda fell, and reached full swing only some 50 ns after the wake.

**Cause.** Every tail mirror in the macro hangs on nb: about 560 units of 1u/0.5u, some 4 pF of gate
plus 1 pF of decoupling. At wake the only current charging the line was the bench's 50 uA through
the input diode, so the line took about 40 ns to reach its 0.49 V. The 1 pF on pb slowed the PMOS
line the same way.

**Fix.** duiker_bias mirrors the bench current four times into a 16-unit diode that drives nb
(200 uA, about 10 ns to charge the line), and the line decoupling is cut to about 0.2 pF on nb and
0.1 pF on pb. The extra 150 uA costs 0.18 mW.
