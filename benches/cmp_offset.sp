cmp_offset: comparator trip point and kickback on its real source impedances
* vdet ramps slowly through vref while the comparator decides at 600 MHz; the
* first dn decision brackets the trip point between two sampling edges. The span
* of +/-16 mV holds every mismatch sample of the comparator; 0.1 mV a period.

.param vcm = {vdd - 0.165}
.param vref = 5.16m
.param span = 16m
.param period = 1.6667n
.param tclk = 1n
.param tramp = 10n
.param ncycles = 320

* supply and clock, 50 ps edges from 50 ohm
* the comparator has its own supply source for its current
Vdd vdd 0 {vdd}
Vddcmp vddcmp 0 {vdd}
Vss vss 0 0
Vclk clksrc 0 PULSE(0 {vdd} {tclk} 50p 50p {period/2 - 50p} {period})
Rclk clksrc clk 50

* bias: 50 uA from 1 Mohm into the bias cell, on the supply not measured
Vpda pda 0 0
Iibias vdd ibias 50u
Ribias vdd ibias 1meg
Xbias vdd vss ibias pda nb pb duiker_bias

* detector's last pole: 1.5 kohm rppd and 1 pF cap_cmim a side
Vdetp detsrcp 0 PWL(0 {vcm + (vref - span)/2} {tramp} {vcm + (vref - span)/2}
+ {tramp + ncycles*period} {vcm + (vref + span)/2})
Vdetn detsrcn 0 PWL(0 {vcm - (vref - span)/2} {tramp} {vcm - (vref - span)/2}
+ {tramp + ncycles*period} {vcm - (vref + span)/2})
XRdetp detsrcp vdetp vss rppd w=1u l=5.8u
XRdetn detsrcn vdetn vss rppd w=1u l=5.8u
XCdetp vdetp vdd cap_cmim w=26u l=26u
XCdetn vdetn vdd cap_cmim w=26u l=26u

* string tap: about 2 kohm of string, the PMOS tap switch and the same 1 pF
Vrefp refsrcp 0 {vcm + vref/2}
Vrefn refsrcn 0 {vcm - vref/2}
XRrefp refsrcp tapp vss rppd w=0.5u l=3.8u
XRrefn refsrcn tapn vss rppd w=0.5u l=3.8u
XMtapp tapp vss vrefp vdd sg13_lv_pmos w=1u l=0.13u
XMtapn tapn vss vrefn vdd sg13_lv_pmos w=1u l=0.13u
XCrefp vrefp vdd cap_cmim w=26u l=26u
XCrefn vrefn vdd cap_cmim w=26u l=26u

* comparator, loaded by the charge path on one 8 pF state
Xcmp vddcmp vss vdetp vdetn vrefp vrefn clk up dn nb duiker_cmp
Xcharge vdd vss up dn vdd clk vq duiker_charge
XCstate vq vss cap_cmim w=74u l=74u

* start from an up decision
.ic v(up)={vdd} v(dn)=0 v(vq)=0.35

.save i(Vddcmp) v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(up) v(dn) v(clk)

.control
set num_threads=1
tran 5p 546n 0 10p
let tclk = 1n
let period = 1.6667n
let tramp = 10n

let din = v(vdetp) - v(vdetn) - v(vrefp) + v(vrefn)

* comparator current over four periods before the ramp
meas tran icmp avg i(Vddcmp) from=2n to=8.6667n
let idd_ua = -1e6 * icmp
echo "idd_ua = $&idd_ua"

* kickback over one period before the ramp, inputs still
meas tran detpmax max v(vdetp) from=7n to=8.6667n
meas tran detpmin min v(vdetp) from=7n to=8.6667n
meas tran refpmax max v(vrefp) from=7n to=8.6667n
meas tran refpmin min v(vrefp) from=7n to=8.6667n
let detdiff = v(vdetp) - v(vdetn)
let refdiff = v(vrefp) - v(vrefn)
meas tran detdmax max detdiff from=7n to=8.6667n
meas tran detdmin min detdiff from=7n to=8.6667n
meas tran refdmax max refdiff from=7n to=8.6667n
meas tran refdmin min refdiff from=7n to=8.6667n
let kick = max(detpmax - detpmin, refpmax - refpmin)
let kickdiff = max(detdmax - detdmin, refdmax - refdmin)

* the ramp must start on up decisions
let tdn = -1
meas tran dnbefore max v(dn) from=5n to=10n

* first dn after the ramp starts
meas tran tdn when v(dn)=0.6 rise=1 from=10n
if dnbefore > 0.6
  echo "cmp_offset: dn before the ramp; the trip point is outside the span"
  quit 1
end
if tdn < tramp
  echo "cmp_offset: no dn decision during the ramp; the trip point is outside the span"
  quit 1
end

* the sampling edge of that decision and the one before it
let k = floor((tdn - tclk) / period)
let tk = tclk + k*period + 25p
let tprev = tk - period
meas tran dk find din at=$&tk
meas tran dprev find din at=$&tprev
let offset = 1e3 * (dk + dprev) / 2

echo "offset_mv = $&offset"
let kick_mv = 1e3 * kick
let kickdiff_mv = 1e3 * kickdiff
echo "kickback_mv = $&kick_mv"
echo "kickback_diff_mv = $&kickdiff_mv"
let step_mv = 1e3 * (dk - dprev)
echo "resolution_mv = $&step_mv"
.endc
.end
