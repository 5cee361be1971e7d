arrsteer noise: control-voltage noise weighted into phase noise
*--------------------------------------------------------------------
* noise.sp   .noise estimate of additive phase noise
*--------------------------------------------------------------------
* The whole macro at its operating point, with the RF ports in 50 ohm.
* Bphi weighs the DC voltages of the loads' nets by the phase
* sensitivity of S21 (rad/V, set on vga1..vgret per code), so that the
* output noise of v(nphi) is the phase noise S_phi in rad^2/Hz with the
* correlation between the nets kept. The control section is generated
* by the model and appended.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include benches/nodesets.inc

* ngspice 45 aborts .noise under KLU
.option sparse

* supplies and references through their source impedance
* The ac value on Vrefl only makes it a valid noise input.
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl} ac 1
Rrefl  refl VREFL 100

* code and centring inputs through 1 kohm
Vd5   d5s   0 0
Vd4   d4s   0 0
Vd3   d3s   0 0
Vd2   d2s   0 0
Vd1   d1s   0 0
Vd0   d0s   0 0
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rd5   d5s   D5   1k
Rd4   d4s   D4   1k
Rd3   d3s   D3   1k
Rd2   d2s   D2   1k
Rd1   d1s   D1   1k
Rd0   d0s   D0   1k
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer

* 50 ohm port terminations
Rp1 RFIN  0 50
Rp2 RFOUT 0 50

*==== phase sum ========================================================
* Bench-only and noiseless. Its small-signal gain to each net is the
* value of the matching gain source.

Vga1  ga1  0 0
Vga2  ga2  0 0
Vgb1  gb1  0 0
Vgb2  gb2  0 0
Vgret gret 0 0
Bphi  nphi 0 V = v(ga1)*v(xdut.a1) + v(ga2)*v(xdut.a2) + v(gb1)*v(xdut.b1)
+                + v(gb2)*v(xdut.b2) + v(gret)*v(xdut.vret)

*==== poly resistor noise check ========================================
* The loads' bias resistor alone on a node, its noise read there, and
* an identical copy under 1 V for its resistance

Xrnoise rnoise 0 0 sky130_fd_pr__res_high_po W=0.35 L=42
Vrcopy  rcopy  0 1 ac 1
Xrcopy  rcopy  0 0 sky130_fd_pr__res_high_po W=0.35 L=42
Btemp_check ntemp_check 0 V = temper
