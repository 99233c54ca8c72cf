# XOR tail headroom at slow_cold

The lower-level inputs of the XOR are AC coupled onto a bias (vcml). A first bias of
VDD less 0.39 V from one bias unit in a resistor left the XOR tails at 66 mV at slow_cold
(1.08 V, -40 C): the lower devices need more gate voltage when cold, and a bias that
follows VDD does not follow the threshold. The tails went into triode, the detector span
fell to 268 mV and the span ratio to the replica moved by 3.5%.

vcml is now a diode-connected lower device at the XOR's on-state current density over
12 kohm (0.15 V), fed from one PMOS bias unit; it sits in duiker_vref beside the replica.
The XOR tails now sit at about 0.20 V at typ and 0.16 V at slow_cold at rest, and 0.17 to
0.24 V over the corners while switching. The XOR currents were also halved to 100 uA a cell
(8 um devices at 12.5 uA/um), which lowers both gate-source drops of the stack.

## Superseded

With the levels driven by `duiker_conv` the lower pair is DC coupled, vcml and its bias are
gone, and the tails sit at about 0.3 V at typ while switching (scratch testbench of the
detector, typ, schematic). The headroom problem moved to the crossings of the two levels,
which det-full-swing-drive.md covers.
