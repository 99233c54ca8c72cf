* duiker_ppf: three-stage RC polyphase filter, Q leads I by 90 deg
.subckt duiker_ppf vdd vss bp bn ip in qp qn
* Phases in order I+, Q+, I-, Q-. Each output takes R from its own input and C from
* the input one phase behind, which passes the sequence with Q leading I. The first
* stage sees the buffer's two phases on (I+, Q+) and (I-, Q-).
* Poles at 1.9, 2.4 and 3.0 GHz keep the quadrature error under 0.3 deg with RC 20% off.
* The impedance falls along the chain so the last stage hides the unequal gate loads of
* the selected and unselected mux pairs.

* first stage: 450 ohm, 186 fF, pole 1.9 GHz
XRA1 bp a0 vss rppd w=1u l=1.5u
XRA2 bp a1 vss rppd w=1u l=1.5u
XRA3 bn a2 vss rppd w=1u l=1.5u
XRA4 bn a3 vss rppd w=1u l=1.5u
XCA1 bn a0 cap_cmim w=11.14u l=11.14u
XCA2 bp a1 cap_cmim w=11.14u l=11.14u
XCA3 bp a2 cap_cmim w=11.14u l=11.14u
XCA4 bn a3 cap_cmim w=11.14u l=11.14u

* second stage: 300 ohm, 221 fF, pole 2.4 GHz
XRB1 a0 b0 vss rppd w=1u l=1.0u
XRB2 a1 b1 vss rppd w=1u l=1.0u
XRB3 a2 b2 vss rppd w=1u l=1.0u
XRB4 a3 b3 vss rppd w=1u l=1.0u
XCB1 a3 b0 cap_cmim w=12.14u l=12.14u
XCB2 a0 b1 cap_cmim w=12.14u l=12.14u
XCB3 a1 b2 cap_cmim w=12.14u l=12.14u
XCB4 a2 b3 cap_cmim w=12.14u l=12.14u

* third stage: 200 ohm, 265 fF, pole 3.0 GHz before the load
XRC1 b0 ip vss rppd w=1u l=0.667u
XRC2 b1 qp vss rppd w=1u l=0.667u
XRC3 b2 in vss rppd w=1u l=0.667u
XRC4 b3 qn vss rppd w=1u l=0.667u
XCC1 b3 ip cap_cmim w=13.3u l=13.3u
XCC2 b0 qp cap_cmim w=13.3u l=13.3u
XCC3 b1 in cap_cmim w=13.3u l=13.3u
XCC4 b2 qn cap_cmim w=13.3u l=13.3u

* estimated wire to the interpolator and detector
Cwi1 ip vss 15f
Cwi2 in vss 15f
Cwq1 qp vss 15f
Cwq2 qn vss 15f
.ends duiker_ppf
