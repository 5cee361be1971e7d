*--------------------------------------------------------------------
* arrsteer.spice   top: reflection phase shifter macro
*--------------------------------------------------------------------
* Holds the section coils, the varactors' channel-resistance
* estimates and the estimated wire loads, which are ideal elements and
* so stay out of the drawn loads cell.

.subckt arrsteer RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL VDD VSS

*==== RF path ==========================================================

Xhyb    RFIN P2 P3 RFOUT CEN2 CEN1 CEN0 VDD VSS arrsteer_hybrid
Xloads  P2 A1 A2 P3 B1 B2 A1V A2V B1V B2V VCTL VRET VSS arrsteer_loads

* section coils, 4.71 nH: 6 % under the 120 ohm, 40 deg value, which
* lowers the coil's loss more than it narrows the range
Xsec_a  A1 A2 arrsteer_coil lval=4.71n
Xsec_b  B1 B2 arrsteer_coil lval=4.71n

* Channel-resistance estimate, L / (12 W mu Cox Vov), following each
* code's bias. The kit model is quasi-static and shows none. 2.26 ohm is
* one W = 230 um, L = 0.55 um varactor at Vov = 0.35 V, scaled from the
* 2.07 ohm that a copy of the cv bench at L = 0.55 um prints for
* W = 250 um (tt, 27 C). Vov is the charge-sheet form s ln(1 + exp(x))
* with x = (VGS - Vth) / s, Vth and s from the same copy (centre 0.495 V
* at VSB 0.45 V, h = 0.188 from VSB 0.3 and 0.6 V, s = 113 mV at 27 C in
* proportion to T). The drift, -1.02 mV/K, is the L = 0.5 um figure
* scaled by the copy's centre drift from -40 to 105 C (3.4 % more).
* Only the channel's share of the capacitance flows through the channel,
* so the series-equivalent value is scaled by (Cch / C)^2, with C ratio
* 4.91. Without that factor the estimate would grow without bound in
* depletion. The temperature factor is kept from L = 0.5 um, which the
* copy matches within 1.2 % at -40 and 105 C. x is clamped to +-20
* because the op's gmin steps pass through node voltages where exp()
* overflows.
.func vslope(tc) {0.113*(tc + 273.15)/300.15}
.func xinv(vgs, vsb, tc) {max(-20, min(20, (vgs - 0.495 - 0.188*(vsb - 0.45) + 1.02e-3*(tc - 27))/vslope(tc)))}
.func share(x) {3.91/(1 + exp(-x))/(1 + 3.91/(1 + exp(-x)))}
.func rchan(r0, x, tc) {r0*0.35/(vslope(tc)*ln(1 + exp(x)))*pow(share(x), 2)*(1 + 5.0e-3*(tc - 27) + 8.3e-6*(tc - 27)*(tc - 27))}
Rest_a1 A1 A1V r={rchan(2.26, xinv(v(VRET) - v(A1), v(A1), temper), temper)}
Rest_a2 A2 A2V r={rchan(1.13, xinv(v(VRET) - v(A2), v(A2), temper), temper)}
Rest_b1 B1 B1V r={rchan(2.26, xinv(v(VRET) - v(B1), v(B1), temper), temper)}
Rest_b2 B2 B2V r={rchan(1.13, xinv(v(VRET) - v(B2), v(B2), temper), temper)}

*==== control ==========================================================

Xdac    D5 D4 D3 D2 D1 D0 VREFH VREFL VDAC VMID VDD VSS arrsteer_dac

* INN tied to OUT here, at the loads, to close the unity-gain loop
Xbuf    VDAC VCTL VCTL IB VDD VSS arrsteer_buf

* VRETS and VREPLS close the driver and follower loops here
Xbias   VMID VCTL VRET IB VDD VSS VRET VREPL VREPL arrsteer_bias

*==== estimated wire loads =============================================
* The loads' own nets (A1, A2, B1, B2 and the varactor nets) are drawn
* and come with their extraction, so only the routing between blocks
* is estimated here.

Cwire_p2   P2   VSS 30f
Cwire_p3   P3   VSS 30f
Cwire_vctl VCTL VSS 300f
Cwire_vret VRET VSS 200f
Cwire_vdac VDAC VSS 50f
Cwire_vmid VMID VSS 50f
.ends arrsteer
