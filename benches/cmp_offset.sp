cmp_offset: comparator trip point at three references, kickback and current
* vdet ramps slowly through vref while the comparator decides at 600 MHz; the
* first dn decision brackets the trip point between two sampling edges. The
* ramps run at +160 mV, at the tap nearest zero (the offset) and at -160 mV, in
* one transient so that all three come from the same mismatch draw. Each spans
* +/-5 mV at 0.1 mV a period. The reference settles through the tap's PMOS
* switch and the comparator's input capacitance with a time constant of 12 ns
* at typ and about 22 ns at slow_cold, so each reference step, and the clocked
* start, gets 180 ns.

* input common mode: the detector's loads and bleeds put vdet and vref about 0.3 V under vdd.
* The ends of the comparator's range are run with --at vcmdrop=0.15 and with vcmdrop set
* for 0.70 V (0.38 at slow_cold, 0.62 at fast_hot).
.param vcmdrop = 0.3
.param vcmbelow = {vcmdrop}
.param vcm = {vdd - vcmbelow}
* the string's centre can sit under the detector's common mode: run with --at refbelow=V
.param refbelow = 0
.param vref0 = 5.16m
.param vrefhi = 160m
.param span = 10m
.param period = 1.6667n
.param tclk = 1n
.param ncycles = 100
.param tramp = {ncycles*period}
.param tsettle = 180n

* ramp windows: +vrefhi from the start, then vref0 and -vrefhi after a settling time
.param t0 = {tsettle}
.param t1 = {t0 + tramp + tsettle}
.param t2 = {t1 + tramp + tsettle}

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

* reference steps, 1 ns each, before the second and third ramps
Vrefp refsrcp 0 PWL(0 {vcm - refbelow + vrefhi/2} {t1 - tsettle} {vcm - refbelow + vrefhi/2}
+ {t1 - tsettle + 1n} {vcm - refbelow + vref0/2} {t2 - tsettle} {vcm - refbelow + vref0/2}
+ {t2 - tsettle + 1n} {vcm - refbelow - vrefhi/2})
Vrefn refsrcn 0 PWL(0 {vcm - refbelow - vrefhi/2} {t1 - tsettle} {vcm - refbelow - vrefhi/2}
+ {t1 - tsettle + 1n} {vcm - refbelow - vref0/2} {t2 - tsettle} {vcm - refbelow - vref0/2}
+ {t2 - tsettle + 1n} {vcm - refbelow + vrefhi/2})

* detector input: from span/2 below each reference to span/2 above it
Vdetp detsrcp 0 PWL(0 {vcm + (vrefhi - span/2)/2} {t0} {vcm + (vrefhi - span/2)/2}
+ {t0 + tramp} {vcm + (vrefhi + span/2)/2} {t1 - tsettle} {vcm + (vrefhi + span/2)/2}
+ {t1 - tsettle + 1n} {vcm + (vref0 - span/2)/2} {t1} {vcm + (vref0 - span/2)/2}
+ {t1 + tramp} {vcm + (vref0 + span/2)/2} {t2 - tsettle} {vcm + (vref0 + span/2)/2}
+ {t2 - tsettle + 1n} {vcm + (-vrefhi - span/2)/2} {t2} {vcm + (-vrefhi - span/2)/2}
+ {t2 + tramp} {vcm + (-vrefhi + span/2)/2})
Vdetn detsrcn 0 PWL(0 {vcm - (vrefhi - span/2)/2} {t0} {vcm - (vrefhi - span/2)/2}
+ {t0 + tramp} {vcm - (vrefhi + span/2)/2} {t1 - tsettle} {vcm - (vrefhi + span/2)/2}
+ {t1 - tsettle + 1n} {vcm - (vref0 - span/2)/2} {t1} {vcm - (vref0 - span/2)/2}
+ {t1 + tramp} {vcm - (vref0 + span/2)/2} {t2 - tsettle} {vcm - (vref0 + span/2)/2}
+ {t2 - tsettle + 1n} {vcm - (-vrefhi - span/2)/2} {t2} {vcm - (-vrefhi - span/2)/2}
+ {t2 + tramp} {vcm - (-vrefhi + span/2)/2})

* detector's last pole: about 1.35 kohm rppd and 0.5 pF cap_cmim a side
XRdetp detsrcp vdetp vss rppd w=1u l=5.8u
XRdetn detsrcn vdetn vss rppd w=1u l=5.8u
XCdetp vdetp vdd cap_cmim w=18.2u l=18.2u
XCdetn vdetn vdd cap_cmim w=18.2u l=18.2u

* string tap: about 2 kohm of string, the PMOS tap switch and the same 0.5 pF
XRrefp refsrcp tapp vss rppd w=0.5u l=3.8u
XRrefn refsrcn tapn vss rppd w=0.5u l=3.8u
XMtapp tapp vss vrefp vdd sg13_lv_pmos w=1u l=0.13u
XMtapn tapn vss vrefn vdd sg13_lv_pmos w=1u l=0.13u
XCrefp vrefp vdd cap_cmim w=18.2u l=18.2u
XCrefn vrefn vdd cap_cmim w=18.2u l=18.2u

* comparator, loaded by the charge path on one 8 pF state
Xcmp vddcmp vss vdetp vdetn vrefp vrefn clk up dn nb pb duiker_cmp
Xcharge vdd vss up dn vdd vss vss clk vq duiker_charge
XCstate vq vss cap_cmim w=74u l=74u

* start from an up decision
.ic v(up)={vdd} v(dn)=0 v(vq)=0.35

.save i(Vddcmp) v(vdd) v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(up) v(dn)

.control
set num_threads=1
let tclk = 1n
let period = 1.6667n
let tramp = 100*period
let t0 = 180n
let t1 = t0 + tramp + 180n
let t2 = t1 + tramp + 180n
let tend = t2 + tramp + 2n
tran 10p $&tend 0 20p

meas tran vddavg avg v(vdd) from=1n to=2n
let vhalf = vddavg/2
let din = v(vdetp) - v(vdetn) - v(vrefp) + v(vrefn)
let detdiff = v(vdetp) - v(vdetn)
let refdiff = v(vrefp) - v(vrefn)

* comparator current over four periods before the second ramp, inputs still
let ifrom = t1 - 4*period
meas tran icmp avg i(Vddcmp) from=$&ifrom to=$&t1
let idd_ua = -1e6 * icmp
echo "idd_ua = $&idd_ua"

* kickback over the last period before each ramp, inputs still
let kdet = 0
let kref = 0
let kdetd = 0
let krefd = 0
foreach tstart $&t0 $&t1 $&t2
  let kto = $tstart
  let kfrom = kto - period
  meas tran dpmax max v(vdetp) from=$&kfrom to=$&kto
  meas tran dpmin min v(vdetp) from=$&kfrom to=$&kto
  meas tran dnmax max v(vdetn) from=$&kfrom to=$&kto
  meas tran dnmin min v(vdetn) from=$&kfrom to=$&kto
  meas tran rpmax max v(vrefp) from=$&kfrom to=$&kto
  meas tran rpmin min v(vrefp) from=$&kfrom to=$&kto
  meas tran rnmax max v(vrefn) from=$&kfrom to=$&kto
  meas tran rnmin min v(vrefn) from=$&kfrom to=$&kto
  meas tran ddmax max detdiff from=$&kfrom to=$&kto
  meas tran ddmin min detdiff from=$&kfrom to=$&kto
  meas tran rdmax max refdiff from=$&kfrom to=$&kto
  meas tran rdmin min refdiff from=$&kfrom to=$&kto
  let kdet = max(kdet, max(dpmax - dpmin, dnmax - dnmin))
  let kref = max(kref, max(rpmax - rpmin, rnmax - rnmin))
  let kdetd = max(kdetd, ddmax - ddmin)
  let krefd = max(krefd, rdmax - rdmin)
end
let kick_det_mv = 1e3 * kdet
let kick_ref_mv = 1e3 * kref
let kick_det_diff_mv = 1e3 * kdetd
let kick_ref_diff_mv = 1e3 * krefd
echo "kick_det_mv = $&kick_det_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "kick_det_diff_mv = $&kick_det_diff_mv"
echo "kick_ref_diff_mv = $&kick_ref_diff_mv"

* trip point of each ramp: the sampling edge of the first dn decision and
* the edge before it bracket vdet - vref. The input is averaged over the period
* before each edge, because the kickback ripple differs between the two source
* impedances and its average is what the loop sees. The reference must hold
* within 0.3 mV from the start of its ramp to the end. Once settled it still
* moves by up to about 0.13 mV at slow_cold as the decisions change the kickback;
* a tap switch with too little gate drive has not settled and moves by millivolts.
let trips = vector(3)
let index = 0
foreach tstart $&t0 $&t1 $&t2
  let ts = $tstart
  let tcheck = ts - 3*period
  meas tran dnbefore max v(dn) from=$&tcheck to=$&ts
  if dnbefore > vhalf
    echo "cmp_offset: dn before a ramp; the trip point is outside the span"
    quit 1
  end
  let tsettled = ts + period
  let tlast = ts + tramp - period
  let trampend = ts + tramp
  meas tran rfirst avg refdiff from=$&ts to=$&tsettled
  meas tran rlast avg refdiff from=$&tlast to=$&trampend
  if abs(rlast - rfirst) > 0.3m
    echo "cmp_offset: the reference moves during a ramp; it has not settled through the tap"
    quit 1
  end
  let tdn = 0
  meas tran tdn when v(dn)=$&vhalf rise=1 from=$&ts
  let tlate = ts + tramp
  if tdn < ts
    echo "cmp_offset: no dn decision during a ramp; the trip point is outside the span"
    quit 1
  end
  if tdn > tlate
    echo "cmp_offset: no dn decision during a ramp; the trip point is outside the span"
    quit 1
  end
  let k = floor((tdn - tclk) / period)
  let tk = tclk + k*period + 25p
  let tprev = tk - period
  let tfirst = tprev - period
  meas tran dk avg din from=$&tprev to=$&tk
  meas tran dprev avg din from=$&tfirst to=$&tprev
  let trips[index] = 1e3 * (dk + dprev) / 2
  let index = index + 1
end

let trip_p160_mv = trips[0]
let trip0_mv = trips[1]
let trip_m160_mv = trips[2]
let gain_match_mv = vecmax(trips) - vecmin(trips)
let resolution_mv = 1e3 * (dk - dprev)
echo "offset_mv = $&trip0_mv"
echo "trip0_mv = $&trip0_mv"
echo "trip_p160_mv = $&trip_p160_mv"
echo "trip_m160_mv = $&trip_m160_mv"
echo "gain_match_mv = $&gain_match_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
