# Detector span against the replica string

The first replica was a single lower XOR device at 1/m size with its gate on the lower
inputs' DC common mode, under a single upper device. In the XOR the conducting lower device
sees the top of its input swing, so its source (the XOR tail) sat about 70 mV above the
replica's tail. The tails ran at 0.15 V, where the long-L tail's current still moves by
about 9% per 50 mV, and the detector span came out 11% above the string span at typ
(0.371 V against 0.333 V).

The replica is now a half-width copy of the XOR's lower pair on the same coupled inputs
(lop, lon), its drains joined under one upper device whose gate sits at vdd, the top of the
upper inputs' swing, over four of the XOR's tail units. Its tail sees the same gate
waveforms as the XOR tails, so it sits within a few millivolts of them at every corner. A
version with a replica upper pair on the reference agreed within 0.5% in the scratch bench;
one device less kept duiker_vref within its 70 MOS. A small capacitor on the other coupled
pair (lrp, lrn) stands for the replica's gates, so both XOR inputs see the same load.
