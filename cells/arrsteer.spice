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

* 120 ohm, 40 deg section coils, Z sin(theta)/w
Xsec_a  A1 A2 arrsteer_coil lval=5.01n
Xsec_b  B1 B2 arrsteer_coil lval=5.01n

* Channel-resistance estimate, L / (12 W mu Cox Vov) for one
* W = 250 um, L = 0.5 um varactor at Vov = 0.35 V above the C-V centre
* (cv bench, tt 27 C: 1.94 ohm). The kit model is quasi-static and
* shows none. The temperature terms follow mu, 2.80 ohm at 105 C.
Rest_a1 A1 A1V 1.95  tc1=5.0e-3 tc2=8.3e-6
Rest_a2 A2 A2V 0.975 tc1=5.0e-3 tc2=8.3e-6
Rest_b1 B1 B1V 1.95  tc1=5.0e-3 tc2=8.3e-6
Rest_b2 B2 B2V 0.975 tc1=5.0e-3 tc2=8.3e-6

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
