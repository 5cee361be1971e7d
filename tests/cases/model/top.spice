* top cell with estimates, control blocks and wire loads
.subckt arrsteer RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL VDD VSS
Xhyb    RFIN P2 P3 RFOUT CEN2 CEN1 CEN0 VDD VSS arrsteer_hybrid
Xloads  P2 A1 A2 P3 B1 B2 A1V A2V B1V B2V VCTL VRET VSS arrsteer_loads
Xsec_a  A1 A2 arrsteer_coil lval=4.71n
.func twice(x) {2*x}
.func rchan(r0, vgs) {r0*max(0.1, vgs)}
Rest_a1 A1 A1V r={rchan(2, v(VRET) - v(A1))}
Rest_a2 A2 A2V r={twice(rchan(1, v(VRET) - v(A2)))}
Rest_b1 B1 B1V r={rchan(2, v(VRET) - v(B1)) + temper/100}
Rest_b2 B2 B2V r={1.5}
Xdac    D5 D4 D3 D2 D1 D0 VREFH VREFL VDAC VMID VDD VSS arrsteer_dac
Cwire_p2   P2   VSS 30f
Cwire_vdac VDAC VSS 50f
.ends arrsteer
