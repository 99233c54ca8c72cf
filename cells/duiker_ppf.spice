* duiker_ppf: two-stage RC polyphase filter, Q leads I by 90 deg
.subckt duiker_ppf vdd vss bp bn ip in qp qn
* Phases in order I+, Q+, I-, Q-. Each output takes R from its own input and C from
* the input one phase behind, which passes the sequence with Q leading I. The first
* stage sees the buffer's two phases on (I+, Q+) and (I-, Q-).

* first stage: 600 ohm, 128 fF, pole 2.1 GHz
XRA1 bp a0 vss rppd w=1u l=2.06u
XRA2 bp a1 vss rppd w=1u l=2.06u
XRA3 bn a2 vss rppd w=1u l=2.06u
XRA4 bn a3 vss rppd w=1u l=2.06u
XCA1 bn a0 cap_cmim w=9.13u l=9.13u
XCA2 bp a1 cap_cmim w=9.13u l=9.13u
XCA3 bp a2 cap_cmim w=9.13u l=9.13u
XCA4 bn a3 cap_cmim w=9.13u l=9.13u

* second stage: 400 ohm, 152 fF, pole 2.6 GHz before the load
XRB1 a0 ip vss rppd w=1u l=1.28u
XRB2 a1 qp vss rppd w=1u l=1.28u
XRB3 a2 in vss rppd w=1u l=1.28u
XRB4 a3 qn vss rppd w=1u l=1.28u
XCB1 a3 ip cap_cmim w=10.02u l=10.02u
XCB2 a0 qp cap_cmim w=10.02u l=10.02u
XCB3 a1 in cap_cmim w=10.02u l=10.02u
XCB4 a2 qn cap_cmim w=10.02u l=10.02u

* estimated wire to the interpolator and detector
Cwi1 ip vss 15f
Cwi2 in vss 15f
Cwq1 qp vss 15f
Cwq2 qn vss 15f
.ends duiker_ppf
