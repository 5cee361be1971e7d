*--------------------------------------------------------------------
* arrsteer_loads.spice   matched pair of three-varactor reflection loads
*--------------------------------------------------------------------
* Drawn core. The section coils (A1-A2, B1-B2), the varactors'
* channel-resistance estimates (A1-A1V and so on) and the wire loads
* are ideal elements, so they stay in the top cell.
* A1V A2V B1V B2V are the varactors' source-drain nets, split from the
* RF nodes so that the estimates can sit outside this cell.

*==== varactor =========================================================

* One instance per gate finger, as the layout is extracted: the kit's
* body resistance is a fixed value per instance, so a merged nf=46
* device would show half the Q of what is drawn.
* Drain and source squares are set 1 % apart around the kit's 0.14/W.
* With both on one net, BSIM4 otherwise sees a Vds of exactly 0 or of
* one rounding step (1e-16 V), depending on the solver's path, and its
* charges differ by 0.3 % between the two. The junctions' gmin current
* through the 0.26 ohm difference holds Vds at -0.14 pV instead.
.subckt arrsteer_loads_fingers RF G B
XF0  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF1  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF2  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF3  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF4  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF5  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF6  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF7  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF8  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF9  RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF10 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF11 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF12 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF13 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF14 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF15 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF16 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF17 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF18 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF19 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF20 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF21 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
XF22 RF G RF B sky130_fd_pr__nfet_01v8 L=0.55 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.02828 nrs=0.02772
.ends arrsteer_loads_fingers

* 46 fingers of 5 um, 1.44 pF inverted, 0.24 pF depleted
.subckt arrsteer_loads_varactor RF G B
XG0 RF G B arrsteer_loads_fingers
XG1 RF G B arrsteer_loads_fingers
.ends arrsteer_loads_varactor

.subckt arrsteer_loads PA A1 A2 PB B1 B2 A1V A2V B1V B2V VCTL VRET VSS

*==== load A =========================================================

* DC block, 2.26 pF: with the hybrid's trimmed port capacitor it turns
* the arc off Gamma = +1; bottom plate on the hybrid side
XCBA   A1 PA  sky130_fd_pr__cap_mim_m3_1 W=33.50 L=33.50

* varactors, L = 0.55 um: the overlap, junction and wiring fixed per um
* of W weigh 10 % less than at 0.5 um, which widens the range at ss_cold
XVA1   A1V VRET VSS arrsteer_loads_varactor
XVA2   A2V VRET VSS arrsteer_loads_varactor
XVA3   A2V VRET VSS arrsteer_loads_varactor

* bias resistors, 40 kohm: above 20 kohm for the RF node, and
* 40 kohm x 3.5 pF = 140 ns for settling
XRA1   VCTL A1 VSS sky130_fd_pr__res_high_po W=0.35 L=42
XRA2   VCTL A2 VSS sky130_fd_pr__res_high_po W=0.35 L=42

* VRET bypass, 15.1 pF: over 10 x the 1.44 pF varactor unit
XCRA1  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCRA2  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCRA3  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

*==== load B, mirror of load A ========================================

XCBB   B1 PB  sky130_fd_pr__cap_mim_m3_1 W=33.50 L=33.50

XVB1   B1V VRET VSS arrsteer_loads_varactor
XVB2   B2V VRET VSS arrsteer_loads_varactor
XVB3   B2V VRET VSS arrsteer_loads_varactor

XRB1   VCTL B1 VSS sky130_fd_pr__res_high_po W=0.35 L=42
XRB2   VCTL B2 VSS sky130_fd_pr__res_high_po W=0.35 L=42

XCRB1  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCRB2  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCRB3  VRET VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends arrsteer_loads
