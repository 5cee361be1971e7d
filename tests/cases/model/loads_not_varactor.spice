* an nfet whose drain and source differ is no varactor
.subckt arrsteer_loads PA A1 A2 PB B1 B2 A1V A2V B1V B2V VCTL VRET VSS
X0 A1V VRET A2V VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
.ends arrsteer_loads
