*--------------------------------------------------------------------
* arrsteer_hybrid.spice   lumped branch-line hybrid with centring bank
*--------------------------------------------------------------------
* P1 input, P2 through, P3 coupled, P4 isolated. Each quarter-wave arm
* is a pi of one coil and two shunt MIMs; the two MIMs that meet at a
* port are merged into one, then split into a fixed part and a bank.

*==== bank units =======================================================

* The off drain is pulled to VDD through the inverted enable, which
* cuts its junction capacitance by a third and keeps the junction
* reversed under the RF swing. 100 kohm keeps the off node's Q near
* 90 against the off capacitance.
.subckt arrsteer_hybrid_unit_in TOP EN ENB VSS
XC   TOP BOT sky130_fd_pr__cap_mim_m3_1 W=8.29 L=8.29
* about 900 um per pF: on-state Q near 70 at ss_cold and ff_hot
XS   BOT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
XR   BOT ENB VSS sky130_fd_pr__res_high_po W=0.35 L=105
.ends arrsteer_hybrid_unit_in

.subckt arrsteer_hybrid_unit_load TOP EN ENB VSS
XC   TOP BOT sky130_fd_pr__cap_mim_m3_1 W=7.59 L=7.59
* about 920 um per pF, the same Q
XS   BOT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=110 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127.0
XR   BOT ENB VSS sky130_fd_pr__res_high_po W=0.35 L=105
.ends arrsteer_hybrid_unit_load

*==== banks ============================================================

* P1 and P4: 2.52 pF fixed plus 7 x 0.142 pF
.subckt arrsteer_hybrid_bank_in NODE EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS
XCF  NODE VSS sky130_fd_pr__cap_mim_m3_1 W=35.37 L=35.37
XU0  NODE EN0 ENB0 VSS arrsteer_hybrid_unit_in
XU1  NODE EN1 ENB1 VSS arrsteer_hybrid_unit_in
XU2  NODE EN1 ENB1 VSS arrsteer_hybrid_unit_in
XU3  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_in
XU4  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_in
XU5  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_in
XU6  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_in
.ends arrsteer_hybrid_bank_in

* P2 and P3: 2.11 pF fixed plus 7 x 0.120 pF, the bank in proportion to
* the node's total, so that every node moves by the same fraction per step
.subckt arrsteer_hybrid_bank_load NODE EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS
XCF  NODE VSS sky130_fd_pr__cap_mim_m3_1 W=32.31 L=32.31
XU0  NODE EN0 ENB0 VSS arrsteer_hybrid_unit_load
XU1  NODE EN1 ENB1 VSS arrsteer_hybrid_unit_load
XU2  NODE EN1 ENB1 VSS arrsteer_hybrid_unit_load
XU3  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_load
XU4  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_load
XU5  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_load
XU6  NODE EN2 ENB2 VSS arrsteer_hybrid_unit_load
.ends arrsteer_hybrid_bank_load

*==== enable drivers ===================================================

* ENB feeds the drain pull-ups, EN the switch gates; the second stage
* keeps the gates off the CEN pins
.subckt arrsteer_hybrid_driver CEN EN ENB VDD VSS
XN1  ENB CEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1  ENB CEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  EN  ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2  EN  ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends arrsteer_hybrid_driver

*==== hybrid ===========================================================

.subckt arrsteer_hybrid P1 P2 P3 P4 CEN2 CEN1 CEN0 VDD VSS

* series arms, 35.4 ohm: L = Z/w
Xser12 P1 P2 arrsteer_coil lval=2.297n
Xser43 P4 P3 arrsteer_coil lval=2.297n

* shunt arms, 50 ohm: L = Z/w
Xsh14  P1 P4 arrsteer_coil lval=3.248n
Xsh23  P2 P3 arrsteer_coil lval=3.248n

* port capacitors, about 3.1 pF at P1 and P4 in state 3 at nominal MIM
Xbank1 P1 EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS arrsteer_hybrid_bank_in
Xbank4 P4 EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS arrsteer_hybrid_bank_in

* Less capacitance at the load ports: the shunt susceptance this removes
* rotates the loads' arc, with the DC block, so that its unused part
* sits at Gamma = +1, which a series DC block alone cannot move
Xbank2 P2 EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS arrsteer_hybrid_bank_load
Xbank3 P3 EN2 EN1 EN0 ENB2 ENB1 ENB0 VSS arrsteer_hybrid_bank_load

* bank enables
Xdrv2  CEN2 EN2 ENB2 VDD VSS arrsteer_hybrid_driver
Xdrv1  CEN1 EN1 ENB1 VDD VSS arrsteer_hybrid_driver
Xdrv0  CEN0 EN0 ENB0 VDD VSS arrsteer_hybrid_driver
.ends arrsteer_hybrid
