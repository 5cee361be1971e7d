* schematic-style loads: varactors as nested subcircuits
.subckt fingers RF G B
XF0 RF G RF B sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XF1 RF G RF B sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=0.725 as=0.725
+ pd=5.29 ps=5.29
.ends fingers
.subckt varactor RF G B
XG0 RF G B fingers
XG1 RF G B fingers
.ends varactor
.subckt arrsteer_loads PA A1 A2 PB B1 B2 A1V A2V B1V B2V VCTL VRET VSS
XCBA A1 PA sky130_fd_pr__cap_mim_m3_1 W=33.50 L=33.50
XVA1 A1V VRET VSS varactor
XVA2 A2V VRET VSS varactor
XVA3 A2V VRET VSS varactor
XRA1 VCTL A1 VSS sky130_fd_pr__res_high_po W=0.35 L=42
XCBB B1 PB sky130_fd_pr__cap_mim_m3_1 W=33.50 L=33.50
XVB1 B1V VRET VSS varactor
XVB2 B2V VRET VSS fingers
.ends arrsteer_loads
