*--------------------------------------------------------------------
* arrsteer_dac.spice   6-bit R-2R control DAC
*--------------------------------------------------------------------

*--------------------------------------------------------------------
* Unit resistor
*--------------------------------------------------------------------
* R = 40 kohm (W 1, L 122, res_high_po). Sized by the ladder current,
* 0.551 V / R at code 21, the worst code. 2R is two units in series.
.subckt arrsteer_dac_unit A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po W=1 L=122
.ends arrsteer_dac_unit

*--------------------------------------------------------------------
* One bit: driver, reference switches, 2R leg
*--------------------------------------------------------------------
* Both switches are nfets. The VREFH one is an lvt part because at
* ss_cold, 1.62 V, it sees only 0.81 V of gate drive with 0.81 V of
* source-bulk bias, and a pfet or TG there needs more width for the
* same on-resistance.
.subckt arrsteer_dac_bit D VREFH VREFL NODE VDD VSS
* drivers
XI1N DN D   VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P DN D   VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N DP DN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P DP DN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* switches: VREFH W 80 for Ron < 0.8 R/200 at ss_cold, VREFL W 8 for about 100 ohm
XSH LEG DP VREFH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XSL LEG DN VREFL VSS sky130_fd_pr__nfet_01v8     L=0.15 W=8  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* 2R leg
XRA LEG MID  VSS arrsteer_dac_unit
XRB MID NODE VSS arrsteer_dac_unit
.ends arrsteer_dac_bit

*--------------------------------------------------------------------
* DAC
*--------------------------------------------------------------------
.subckt arrsteer_dac D5 D4 D3 D2 D1 D0 VREFH VREFL VOUT VMID VDD VSS

* bits, LSB first along the ladder
XB0 D0 VREFH VREFL N0   VDD VSS arrsteer_dac_bit
XB1 D1 VREFH VREFL N1   VDD VSS arrsteer_dac_bit
XB2 D2 VREFH VREFL N2   VDD VSS arrsteer_dac_bit
XB3 D3 VREFH VREFL N3   VDD VSS arrsteer_dac_bit
XB4 D4 VREFH VREFL N4   VDD VSS arrsteer_dac_bit
XB5 D5 VREFH VREFL VOUT VDD VSS arrsteer_dac_bit

* series R
XS0 N0 N1   VSS arrsteer_dac_unit
XS1 N1 N2   VSS arrsteer_dac_unit
XS2 N2 N3   VSS arrsteer_dac_unit
XS3 N3 N4   VSS arrsteer_dac_unit
XS4 N4 VOUT VSS arrsteer_dac_unit

* termination 2R, through an always-on copy of the VREFL switch
XST TLEG VDD VREFL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XTA TLEG TMID VSS arrsteer_dac_unit
XTB TMID N0   VSS arrsteer_dac_unit

*--------------------------------------------------------------------
* Span centre tap
*--------------------------------------------------------------------
* VMID = VREFL + 63/128 (VREFH - VREFL), the output at code 31.5.
* Bottom 3 R, top 3 R plus a trim of 2/63 of the bottom (3.8 kohm,
* heads included). About 2.9 uA, 60 kohm source impedance, which is
* acceptable because VMID is sensed at a gate.
XM0 VREFL M1   VSS arrsteer_dac_unit
XM1 M1    M2   VSS arrsteer_dac_unit
XM2 M2    VMID VSS arrsteer_dac_unit
XM3 VMID  M3   VSS arrsteer_dac_unit
XM4 M3    M4   VSS arrsteer_dac_unit
XM5 M4    M5   VSS arrsteer_dac_unit
XMT M5 VREFH VSS sky130_fd_pr__res_high_po W=1 L=10.56
.ends arrsteer_dac
