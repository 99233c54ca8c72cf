cmp_offset: comparator offset, kickback and current; trip points over the reference with --at gain=1
* vdet ramps through vref while the comparator decides at 600 MHz; the first dn decision
* brackets the trip point between two sampling edges. Each reference (the tap nearest zero,
* which gives the offset, and with --at gain=1 also +160 mV and -160 mV) has its own transient
* from the operating point, where the string tap starts settled: a coarse ramp of 1 mV a
* period over +/-6.5 mV, stopped at its first dn decision, then a fine ramp of 0.1 mV a period
* over 2.4 mV up to just past the coarse trip point. All come from the same mismatch draw.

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
.param period = 1.6667n
.param tclk = 1n
* the trip points at +/-160 mV and their spread (gain_match_mv) triple the run's cost, so they
* are left out of CI: run with --at gain=1 for them
.param gain = 0

* the parameters as node voltages, read by the control block after an operating point
Vpcm pcm 0 {vcm}
Vpref pref 0 {vcm - refbelow}
Vpv0 pv0 0 {vref0}
Vpvhi pvhi 0 {vrefhi}
Vpgain pgain 0 {gain}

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

* reference and detector sources, set by the control block before each transient
Vrefp refsrcp 0 {vcm - refbelow}
Vrefn refsrcn 0 {vcm - refbelow}
Vdetp detsrcp 0 PWL(0 {vcm} 1n {vcm})
Vdetn detsrcn 0 PWL(0 {vcm} 1n {vcm})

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

.save i(Vddcmp) v(vdd) v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(up) v(dn) v(pcm) v(pref) v(pv0) v(pvhi) v(pgain)

.control
set num_threads=1
op
let vhalf = v(vdd) / 2
let vmid = v(pref)
let vcm = v(pcm)
let vrefhi = v(pvhi)
let vrefzero = v(pv0)
let vreflow = -vrefhi
set vhalf = "$&vhalf"
set vmid = "$&vmid"
set vcm = "$&vcm"
set ref0 = "$&vrefhi"
set ref1 = "$&vrefzero"
set ref2 = "$&vreflow"
let gain = v(pgain)
set gain = "$&gain"
set kdet = 0
set kref = 0
set kdetd = 0
set krefd = 0

* sampling edges at tclk + k periods
let tclk = 1n
let period = 1.6667n
set tclk = "$&tclk"
set period = "$&period"

if $gain = 1
  set refindex = ( 1 0 2 )
else
  set refindex = ( 1 )
end
foreach index $refindex
  if $index = 0
    set ref = $ref0
  end
  if $index = 1
    set ref = $ref1
  end
  if $index = 2
    set ref = $ref2
  end

  * the loop's own vectors go to the constant plot, which every transient's plot sees
  setplot const
  let rp = $vmid + $ref / 2
  let rn = $vmid - $ref / 2
  alter vrefp dc = $&rp
  alter vrefn dc = $&rn

  * coarse ramp: 12 periods still at -6.5 mV, then 1 mV a period to +6.5 mV. The wait lets
  * the reference settle from the operating point, where the clock is still, towards the
  * kickback's average (a time constant of about 12 ns at typ).
  let ts = $tclk + 12 * $period
  let tr = ts + 13 * $period
  let d0 = $ref - 6.5m
  let d1 = $ref + 6.5m
  let p0 = $vcm + d0 / 2
  let p1 = $vcm + d1 / 2
  let n0 = $vcm - d0 / 2
  let n1 = $vcm - d1 / 2
  alter @vdetp[pwl] = [ 0 $&p0 $&ts $&p0 $&tr $&p1 ]
  alter @vdetn[pwl] = [ 0 $&n0 $&ts $&n0 $&tr $&n1 ]

  * the coarse ramp stops at its first dn decision; the run is long enough for the fine ramp
  let tlong = tr + 0.5n + 44 * $period + 2n
  delete all
  stop when v(dn) > $vhalf
  tran 10p $&tlong 0 20p

  let din = v(vdetp) - v(vdetn) - v(vrefp) + v(vrefn)
  let tcheck = ts - 3 * $period
  meas tran dnbefore max v(dn) from=$&tcheck to=$&ts
  if dnbefore > $vhalf
    echo "cmp_offset: dn before the coarse ramp; the trip point is below its span"
    quit 1
  end
  let tstop = time[length(time) - 1]
  if tstop > tr
    echo "cmp_offset: no dn decision during the coarse ramp; the trip point is outside its span"
    quit 1
  end
  let tdn = 0
  meas tran tdn when v(dn)=$vhalf rise=1 from=$&ts
  let k = floor((tdn - $tclk) / $period)
  let tk = $tclk + k * $period + 25p
  let tprev = tk - $period
  let tfirst = tprev - $period
  meas tran dk avg din from=$&tprev to=$&tk
  meas tran dprev avg din from=$&tfirst to=$&tprev
  let centre = (dk + dprev) / 2

  * fine ramp: within 0.5 ns to 2.1 mV under the coarse trip point, 20 periods still there,
  * then 0.1 mV a period to 0.3 mV over it. The comparator decides about a period late, so on
  * the coarse ramp it trips about 1 mV high. The still periods let the reference recover from
  * the coarse ramp's dn decisions, which move its kickback's average by about 0.2 mV.
  let pstop = p0 + (p1 - p0) * (tstop - ts) / (tr - ts)
  let nstop = n0 + (n1 - n0) * (tstop - ts) / (tr - ts)
  let tmove = tstop + 0.5n
  let tf0 = tmove + 20 * $period
  let tf1 = tf0 + 24 * $period
  let f0 = $ref + centre - 2.1m
  let f1 = $ref + centre + 0.3m
  let q0 = $vcm + f0 / 2
  let q1 = $vcm + f1 / 2
  let m0 = $vcm - f0 / 2
  let m1 = $vcm - f1 / 2
  alter @vdetp[pwl] = [ 0 $&p0 $&ts $&p0 $&tstop $&pstop $&tmove $&q0 $&tf0 $&q0 $&tf1 $&q1 $&tlong $&q1 ]
  alter @vdetn[pwl] = [ 0 $&n0 $&ts $&n0 $&tstop $&nstop $&tmove $&m0 $&tf0 $&m0 $&tf1 $&m1 $&tlong $&m1 ]
  * run on to the still periods' last three, then to the fine ramp's first dn decision
  let tcheck = tf0 - 3 * $period
  delete all
  stop when time = $&tcheck
  resume
  delete all
  stop when v(dn) > $vhalf
  resume

  let din = v(vdetp) - v(vdetn) - v(vrefp) + v(vrefn)
  let detdiff = v(vdetp) - v(vdetn)
  let refdiff = v(vrefp) - v(vrefn)

  * trip point of the fine ramp: the sampling edge of the first dn decision and the edge
  * before it bracket vdet - vref. The input is averaged over the period before each edge,
  * because the kickback ripple differs between the two source impedances and its average
  * is what the loop sees. The reference must hold within 0.3 mV from the start of the ramp
  * to the decision; a tap switch with too little gate drive moves by millivolts.
  let tstop = time[length(time) - 1]
  if tstop < tf0
    echo "cmp_offset: dn before the fine ramp; the trip point is below its span"
    quit 1
  end
  if tstop > tf1
    echo "cmp_offset: no dn decision during the fine ramp; the trip point is outside its span"
    quit 1
  end
  let tdn = 0
  meas tran tdn when v(dn)=$vhalf rise=1 from=$&tf0
  let k = floor((tdn - $tclk) / $period)
  let tk = $tclk + k * $period + 25p
  let tprev = tk - $period
  let tfirst = tprev - $period
  meas tran dk avg din from=$&tprev to=$&tk
  meas tran dprev avg din from=$&tfirst to=$&tprev
  let tsettled = tf0 + $period
  meas tran rfirst avg refdiff from=$&tf0 to=$&tsettled
  meas tran rlast avg refdiff from=$&tprev to=$&tk
  if abs(rlast - rfirst) > 0.3m
    echo "cmp_offset: the reference moves during a ramp; it has not settled through the tap"
    quit 1
  end
  let trip_mv = 1e3 * (dk + dprev) / 2
  set trip$index = "$&trip_mv"

  * resolution and the comparator's current at the tap nearest zero, over the still periods
  * before its fine ramp
  if $index = 1
    let resolution_mv = 1e3 * (dk - dprev)
    set resolution = "$&resolution_mv"
    let ifrom = tf0 - 4 * $period
    meas tran icmp avg i(Vddcmp) from=$&ifrom to=$&tf0
    let idd_ua = -1e6 * icmp
    set idd = "$&idd_ua"
  end

  * kickback over the last still period before the fine ramp
  let kfrom = tf0 - $period
  meas tran dpmax max v(vdetp) from=$&kfrom to=$&tf0
  meas tran dpmin min v(vdetp) from=$&kfrom to=$&tf0
  meas tran dnmax max v(vdetn) from=$&kfrom to=$&tf0
  meas tran dnmin min v(vdetn) from=$&kfrom to=$&tf0
  meas tran rpmax max v(vrefp) from=$&kfrom to=$&tf0
  meas tran rpmin min v(vrefp) from=$&kfrom to=$&tf0
  meas tran rnmax max v(vrefn) from=$&kfrom to=$&tf0
  meas tran rnmin min v(vrefn) from=$&kfrom to=$&tf0
  meas tran ddmax max detdiff from=$&kfrom to=$&tf0
  meas tran ddmin min detdiff from=$&kfrom to=$&tf0
  meas tran rdmax max refdiff from=$&kfrom to=$&tf0
  meas tran rdmin min refdiff from=$&kfrom to=$&tf0
  let kd = max($kdet, 1e3 * max(dpmax - dpmin, dnmax - dnmin))
  let kr = max($kref, 1e3 * max(rpmax - rpmin, rnmax - rnmin))
  let kdd = max($kdetd, 1e3 * (ddmax - ddmin))
  let krd = max($krefd, 1e3 * (rdmax - rdmin))
  set kdet = "$&kd"
  set kref = "$&kr"
  set kdetd = "$&kdd"
  set krefd = "$&krd"
end

echo "idd_ua = $idd"
echo "kick_det_mv = $kdet"
echo "kick_ref_mv = $kref"
echo "kick_det_diff_mv = $kdetd"
echo "kick_ref_diff_mv = $krefd"
echo "offset_mv = $trip1"
echo "trip0_mv = $trip1"
echo "resolution_mv = $resolution"
if $gain = 1
  let trips = vector(3)
  let trips[0] = $trip0
  let trips[1] = $trip1
  let trips[2] = $trip2
  let gain_match_mv = vecmax(trips) - vecmin(trips)
  echo "trip_p160_mv = $trip0"
  echo "trip_m160_mv = $trip2"
  echo "gain_match_mv = $&gain_match_mv"
end
.endc
.end
