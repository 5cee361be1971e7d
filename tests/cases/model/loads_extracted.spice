* extracted-style loads: flat fingers, two junction kinds
.subckt arrsteer_loads PA A1 A2 PB B1 B2 A1V A2V B1V B2V VCTL VRET VSS
X0 A1V VRET A1V VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 A1V VRET A1V VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 B1V VRET B1V VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 A1 PA sky130_fd_pr__cap_mim_m3_1 l=33.5 w=33.5
Cw0 A1V VRET 3.1e-14
.ends arrsteer_loads
