*--------------------------------------------------------------------
* arrsteer360.spice   chain: shifter followed by the 180 deg bit
*--------------------------------------------------------------------
* The bit's coils are lumped Q-15 models off the drawn core, like the
* hybrid's and the loads' section coils.

.subckt arrsteer360 RFIN RFOUT D5 D4 D3 D2 D1 D0 F180 CEN2 CEN1 CEN0 VREFH VREFL VDD VSS

*==== continuous shifter ===============================================

Xshift  RFIN JOIN D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL VDD VSS arrsteer

*==== 180 deg bit ======================================================

Xbit    JOIN RFOUT LPA LPB HPA HPB F180 VDD VSS arrsteer_bit180

* low-pass series coil and high-pass shunt coils
Xlp     LPA LPB arrsteer_coil lval=3.2n
Xhpa    HPA VSS arrsteer_coil lval=2.5n
Xhpb    HPB VSS arrsteer_coil lval=2.5n

*==== estimated wire load ==============================================
* route from the hybrid's isolated port to the bit's input
Cwire_join JOIN VSS 40f
.ends arrsteer360
