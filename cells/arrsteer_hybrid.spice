*--------------------------------------------------------------------
* arrsteer_hybrid.spice   lumped branch-line quadrature hybrid
*--------------------------------------------------------------------
* P1 input, P2 through, P3 coupled, P4 isolated. Each quarter-wave arm
* is a pi of one coil and two shunt MIMs; the two MIMs that meet at a
* port are merged into one.

.subckt arrsteer_hybrid P1 P2 P3 P4 CEN2 CEN1 CEN0 VDD VSS

* series arms, 35.4 ohm: L = Z/w
Xser12 P1 P2 arrsteer_coil lval=2.297n
Xser43 P4 P3 arrsteer_coil lval=2.297n

* shunt arms, 50 ohm: L = Z/w
Xsh14  P1 P4 arrsteer_coil lval=3.248n
Xsh23  P2 P3 arrsteer_coil lval=3.248n

* port capacitors, 1.837 pF + 1.299 pF = 3.137 pF
XC1 P1 VSS sky130_fd_pr__cap_mim_m3_1 W=39.45 L=39.45
XC4 P4 VSS sky130_fd_pr__cap_mim_m3_1 W=39.45 L=39.45

* 0.6 pF less at the load ports: the shunt susceptance this removes
* rotates the loads' arc, with the DC block, so that its unused part
* sits at Gamma = +1, which a series DC block alone cannot move
XC2 P2 VSS sky130_fd_pr__cap_mim_m3_1 W=35.46 L=35.46
XC3 P3 VSS sky130_fd_pr__cap_mim_m3_1 W=35.46 L=35.46
.ends arrsteer_hybrid
