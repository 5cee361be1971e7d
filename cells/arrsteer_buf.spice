*--------------------------------------------------------------------
* arrsteer_buf.spice   two-stage Miller control buffer
*--------------------------------------------------------------------

* INN is added to the architecture's port list; the top cell ties it to OUT.
.subckt arrsteer_buf INP INN OUT IB VDD VSS

*--------------------------------------------------------------------
* Bias
*--------------------------------------------------------------------
* IB input, 5 uA; L 2 for mirror matching
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail branch, 5 uA, pfet diode near weak inversion so the tail copy
* saturates at about 0.1 V
XMBA BA IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMPA BA BA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

* output branch, 5 uA; 5 um fingers here and in the 18x copy
XMBB BB IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB BB BB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*--------------------------------------------------------------------
* First stage
*--------------------------------------------------------------------
* tail 10 uA
XMPT TAIL BA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Input pair, 40 um2 each for offset. The n-well is tied to VDD, not to
* TAIL: body effect raises Vsg at the bottom of the input range, which
* keeps the pair saturated at ff_hot, and fades at the top.
XM1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* mirror, lvt and wide for a low diode voltage
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 N1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

*--------------------------------------------------------------------
* Output stage
*--------------------------------------------------------------------
* 90 uA source; the driver at the mirror's density, for no systematic
* offset and a low saturation voltage at the bottom of the swing
XMP2 OUT BB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=90 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XM5  OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=360 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* Miller compensation: Cc 3 pF for a UGBW of 3.5 MHz (2.3 MHz at ff_hot
* with IB 30 % low); Rz 4.9 kohm puts the zero in the left half-plane
XCC OUT CZ sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XRZ CZ N1 VSS sky130_fd_pr__res_high_po W=1 L=14
.ends arrsteer_buf
