lim_loop: loop gain of the limiter's offset loop at its operating point without clock
* The loop is opened at the limiter's input by a series source between the input loads and
* the cell (voltage injection), with the loop closed at DC so the operating point is the real
* one. The correction pair and stage one share the input node, so the ratio read here is
* Z_load Y_cell; it equals the loop gain to within Z_load/Z_cell, under 5% below 100 MHz
* (800 ohm against about 60 fF). Without clock the chain is linear, so the gain is at its
* highest and the margin is the conservative one.

* supplies; the bias source returns to its own supply
Vdd vdd 0 {vdd}
Vbi vbi 0 {vdd}
Ibias vbi ibias 50u
Rbias vbi ibias 1Meg
Vpda pda 0 0

* clk_in held at its common mode from 50 ohm
Vcm cm 0 {vdd-0.15}
Rclkp cm clkp 50
Rclkn cm clkn 50

Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf

* the detector's selected mux pair and its loads (reference I), copied from duiker_det
XMIp muxn ip tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMIn muxp in tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMT tail nb 0 0 sg13_lv_nmos w=30u l=0.5u ng=30
XMH vddh pda vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XRMp vddh muxp 0 rppd w=2u l=5.95u
XRMn vddh muxn 0 rppd w=2u l=5.95u
XCMp muxp 0 cap_cmim w=1.8u l=1.8u
XCMn muxn 0 cap_cmim w=1.8u l=1.8u

* the break: half the test signal a side, no DC
Vtp muxp limp DC 0 AC 0.5
Vtn muxn limn DC 0 AC 0.5 180

* the limiter with the reference path's load
Xlim vdd 0 limp limn nb pda refp refn duiker_lim
XCLp refp 0 cap_cmim w=5.7u l=5.7u
XCLn refn 0 cap_cmim w=5.7u l=5.7u
Xconv vdd 0 refp refn nb pda ra rab duiker_conv
Cwra ra 0 5f
Cwrab rab 0 5f

.ac dec 40 1k 20G

.control
set num_threads=1
run
let loop = -(v(muxp) - v(muxn)) / (v(limp) - v(limn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac dc_db find loop_db at=1k
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_deg
let dc_gain = 10^(dc_db / 20)
print unity_mhz phase_margin_deg dc_gain
.endc
.end
