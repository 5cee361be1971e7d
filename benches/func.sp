arrsteer func: whole circuit steering a 2.45 GHz carrier over nine codes
*--------------------------------------------------------------------
* func.sp   carrier phase over code plateaus, one transient
*--------------------------------------------------------------------
* Codes 0, 8, 16 .. 56, 63, each held 1.5 us. The carrier is gated on
* only for the last 14 ns of each plateau, so the RF time step is paid
* for 9 x 14 ns and not for the whole run. The post script reads the
* phase of RFOUT against the open-circuit source over 8 ns of each
* window and unwraps it plateau by plateau.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include benches/trim_codes.inc
.include benches/nodesets.inc

* supplies and references
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* code inputs, 1 ns edges through 1 kohm; the DC sources in series are
* the tester's code steps and are 0 V in the transient
Vpat5 d5p 0 pwl(0.0000u 0 6.0000u 0 6.0010u {vdd})
Vpat4 d4p 0 pwl(0.0000u 0 3.0000u 0 3.0010u {vdd} 6.0000u {vdd} 6.0010u 0 9.0000u 0 9.0010u {vdd})
Vpat3 d3p 0 pwl(0.0000u 0 1.5000u 0 1.5010u {vdd} 3.0000u {vdd} 3.0010u 0 4.5000u 0 4.5010u {vdd} 6.0000u {vdd} 6.0010u 0 7.5000u 0 7.5010u {vdd} 9.0000u {vdd} 9.0010u 0 10.5000u 0 10.5010u {vdd})
Vpat2 d2p 0 pwl(0.0000u 0 12.0000u 0 12.0010u {vdd})
Vpat1 d1p 0 pwl(0.0000u 0 12.0000u 0 12.0010u {vdd})
Vpat0 d0p 0 pwl(0.0000u 0 12.0000u 0 12.0010u {vdd})
Vd5 d5s d5p 0
Vd4 d4s d4p 0
Vd3 d3s d3p 0
Vd2 d2s d2p 0
Vd1 d1s d1p 0
Vd0 d0s d0p 0
Rd5 d5s D5 1k
Rd4 d4s D4 1k
Rd3 d3s D3 1k
Rd2 d2s D2 1k
Rd1 d1s D1 1k
Rd0 d0s D0 1k

* centring state set by the tester's measurement, through 1 kohm
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

* gated carrier, 0.05 V open circuit behind 50 ohm (-22 dBm available).
* At 0.2 V (-10 dBm) the varactors' own swing compresses the steering by
* 4 to 7 deg, which the small-signal sp bench cannot show.
Vgate gate 0 pwl(0 0 1.4860u 0 1.4870u 1 1.4990u 1 1.5000u 0 2.9860u 0 2.9870u 1 2.9990u 1 3.0000u 0 4.4860u 0 4.4870u 1 4.4990u 1 4.5000u 0 5.9860u 0 5.9870u 1 5.9990u 1 6.0000u 0 7.4860u 0 7.4870u 1 7.4990u 1 7.5000u 0 8.9860u 0 8.9870u 1 8.9990u 1 9.0000u 0 10.4860u 0 10.4870u 1 10.4990u 1 10.5000u 0 11.9860u 0 11.9870u 1 11.9990u 1 12.0000u 0 13.4860u 0 13.4870u 1 13.4990u 1 13.5000u 0)
Bcar   ref 0 V = 0.05*v(gate)*sin(2*3.14159265358979*2.45e9*time)

* 50 ohm ports, as resistors in the transient and as ports for the
* tester's measurement
Vp1    RFIN ref   dc 0 ac 1 portnum 1 z0 50
Vp2    RFOUT 0    dc 0 ac 1 portnum 2 z0 50

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer

.include benches/tester.inc

.control
set num_threads=1
save v(ref) v(rfout)
* A 1 ns step is also the largest step, so the carrier windows are
* resolved by the truncation error; trtol and reltol are tightened so that
* the periods of a window agree within about 1 deg.
option trtol=1 reltol=1e-5
tran 1n 13.5u
set wr_singlescale
wrdata func.dat v(ref) v(rfout)
.endc
.end
