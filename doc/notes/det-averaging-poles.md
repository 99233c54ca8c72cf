# Averaging poles of the detector

The averaging is R_L with C1 across the XOR loads, then R2 into the last capacitor C2
(1 pF cap_cmim a side plus about 0.33 pF of comparator gate, averaged over its clock).
A passive two-section ladder cannot place both poles at 80 to 100 MHz: the poles' product
is 1/(R_L C1 R2 C2), but their sum gains a term 1/(R2 C1) from the second section loading
the first, and with the last capacitor at least 1 pF the poles split. With each section at
90 MHz alone (R_L C1 = R2 C2 = 1.8 ns), the sections' coupled poles sit near 31 and
250 MHz. Their product, which sets the 4.8 GHz ripple, is that of two 90 MHz poles, and this
choice gives the least delay for it, about 5.8 ns (R_L C1 + R2 C2 + R_L C2).

The delay is above the 5 ns loop budget the plan gives for the whole loop. On the clock path
with the comparator clocked, the first det bench fitted a settling time constant of 6.9 ns at
typ, so vdet needs about 40 ns to settle to 0.3 mV after a 30 mV step. The det bench now reads
the XOR's upper drain currents instead and averages them over whole periods; that average is
what vdet settles to (times R_L, taken from the operating point), and it settles within a few
periods. Status: open. The
delay falls with R_L (R_L (C1 + C2) is about 4 ns of it), that is with more XOR current
at the same span.
