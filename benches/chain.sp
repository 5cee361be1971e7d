arrsteer chain: S-parameters of the shifter and 180 deg bit, both bit states
*--------------------------------------------------------------------
* chain.sp   two-port S-parameters at every code and bit state
*--------------------------------------------------------------------
* The tester's 27 C, 1.8 V measurement (F180 = 0) chooses the centring
* state, then every code is swept in both bit states at the corner, in
* one ngspice run so that both see one mismatch draw. The loads come in
* extracted, so that they stay extracted in the bit's own configuration,
* which lists the bit alone.

.include cells/arrsteer_coil.spice
.include build/extracted_own/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include cells/arrsteer_bit180.spice
.include cells/arrsteer360.spice
.include benches/trim_codes.inc
.include benches/nodesets_chain.inc

* supplies and references through their source impedance
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* code, bit and centring inputs through 1 kohm
Vd5   d5s   0 0
Vd4   d4s   0 0
Vd3   d3s   0 0
Vd2   d2s   0 0
Vd1   d1s   0 0
Vd0   d0s   0 0
Vf180 f180s 0 0
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rd5   d5s   D5   1k
Rd4   d4s   D4   1k
Rd3   d3s   D3   1k
Rd2   d2s   D2   1k
Rd1   d1s   D1   1k
Rd0   d0s   D0   1k
Rf180 f180s F180 1k
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 F180 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer360

* 50 ohm ports at 0 V DC
Vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vp2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.include benches/tester.inc

.control
set num_threads=1

*==== both bit states, every code, chosen state ========================
foreach bit 0 1
  let f = $vsup*$bit
  alter vf180 dc = $&f
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let b5 = $vsup*(floor($code/32) % 2)
    let b4 = $vsup*(floor($code/16) % 2)
    let b3 = $vsup*(floor($code/8) % 2)
    let b2 = $vsup*(floor($code/4) % 2)
    let b1 = $vsup*(floor($code/2) % 2)
    let b0 = $vsup*($code % 2)
    alter vd5 dc = $&b5
    alter vd4 dc = $&b4
    alter vd3 dc = $&b3
    alter vd2 dc = $&b2
    alter vd1 dc = $&b1
    alter vd0 dc = $&b0
    sp lin 11 2.40e9 2.50e9
    let Rbase = 50
    wrs2p chain_s{$chosen}_f{$bit}_{$code}.s2p
    destroy all
  end
end
.endc
.end
