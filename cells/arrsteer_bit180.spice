*--------------------------------------------------------------------
* arrsteer_bit180.spice   switched high-pass and low-pass 180 deg bit
*--------------------------------------------------------------------
* Drawn core (layout/bit180.py); its wiring comes from the extraction.
* The low-pass pi's series coil (LPA-LPB) and the high-pass pi's shunt
* coils (HPA and HPB to VSS) are placed at the level above.

*==== series switch ====================================================

* 380 um in 4 um fingers: about 2.0 ohm on and 190 to 260 fF at each
* terminal, near the loss minimum of the high-pass pi at 105 C, whose
* shunt coils must carry that capacitance. 5 um fingers are avoided
* because the ff model bin gives them 20 % more on-resistance at 105 C.
* Five 76 um groups, each drawn with its own substrate taps: the kit's
* nfet has a fixed body resistance per instance, and one 300 um device
* puts a shunt Q near 10 on every terminal (0.3 dB in the bit).
* 20 kohm floats the gate at RF.
.subckt arrsteer_bit180_switch A B G VSS
XS0  A GATE B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
XS1  A GATE B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
XS2  A GATE B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
XS3  A GATE B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
XS4  A GATE B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
XRG  GATE G VSS sky130_fd_pr__res_high_po W=0.35 L=21
.ends arrsteer_bit180_switch

*==== gate driver ======================================================

* drives only the gate resistors, so minimum useful size
.subckt arrsteer_bit180_inverter A Y VDD VSS
XN   Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP   Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends arrsteer_bit180_inverter

*==== bit ==============================================================

.subckt arrsteer_bit180 IN OUT LPA LPB HPA HPB F180 VDD VSS

* F180 = 1 selects the high-pass pi; the pin sees one inverter
Xinv_b  F180 SELB VDD VSS arrsteer_bit180_inverter
Xinv_t  SELB SEL  VDD VSS arrsteer_bit180_inverter

* low-pass branch
Xsw_li  IN  LPA SELB VSS arrsteer_bit180_switch
Xsw_lo  LPB OUT SELB VSS arrsteer_bit180_switch

* high-pass branch
Xsw_hi  IN  HPA SEL  VSS arrsteer_bit180_switch
Xsw_ho  HPB OUT SEL  VSS arrsteer_bit180_switch

* Both pi networks are detuned from X = B = 1. A larger high-pass
* series capacitor with 2.5 nH shunt coils (not the 2.2 nH that would
* resonate the switches) cuts the shunt coils' loss, and a 3.2 nH
* low-pass series coil gives the phase back, so the step sits near
* 173 deg with the loss under 1.45 dB at every corner.

* low-pass shunt capacitors, 0.89 pF each
XC_la   LPA VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XC_lb   LPB VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* high-pass series capacitor, 1.47 pF
XC_h    HPA HPB sky130_fd_pr__cap_mim_m3_1 W=27 L=27

* DC paths, about 20 kohm
XR_la   LPA VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21
XR_lb   LPB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21
XR_ha   HPA VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21
XR_hb   HPB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21

.ends arrsteer_bit180
