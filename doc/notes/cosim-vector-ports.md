# d_cosim scrambled the bits of vector ports

**Seen.** The first sequencer wrapper had one 12-bit input vector and one 81-bit output vector, as
planned. Under ngspice's d_cosim with the Icarus shim (`simulation="ivlng"`), the outputs stayed at
zero or showed bits in other places: with `assign dout = {y, 1'b0, ~din[0]}` on a 5-bit vector the
constant and the inverted input came out on the wrong nodes, while the same module with one
`assign` per bit behaved. A module with scalar ports gave the right bit on the right node in every
trial, including flops in a submodule.

**Cause.** Not traced into the shim. The value-change reports of a vector port do not map onto the
node list in a way we could rely on.

**Fix.** `rtl/make_cosim.py` writes the wrapper `rtl/duiker_seq_cosim.sv` with one scalar port a bit
and the bench include `benches/seq.inc` whose node lists follow the same order, so the order is
kept in one place. The decks never list the bits by hand.
