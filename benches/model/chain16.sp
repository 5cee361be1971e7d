arrsteer model: S21 of the chain at the model's sixteen trimmed states
*--------------------------------------------------------------------
* chain16.sp   chain at 2.45 GHz, one state, the table's entries
*--------------------------------------------------------------------
* entries.inc is written by the model bench: the centring state
* ($chosen) and the entries of the table the model trimmed (64 x F180 +
* code). They are simulated at the corner's own temperature and supply
* for the model's agreement with the chain.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include cells/arrsteer_bit180.spice
.include cells/arrsteer360.spice
.include benches/nodesets_chain.inc
.include entries.inc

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

.control
set num_threads=1
set appendwrite
set wr_singlescale
set wr_vecnames
op
let vsupply = v(vdd)
set vsup = $&vsupply

*==== chosen state, the table's entries ================================
let c2 = $vsup*(floor($chosen/4) % 2)
let c1 = $vsup*(floor($chosen/2) % 2)
let c0 = $vsup*($chosen % 2)
alter vcen2 dc = $&c2
alter vcen1 dc = $&c1
alter vcen0 dc = $&c0
foreach entry $entries
  let code = $entry % 64
  let f = $vsup*floor($entry/64)
  let b5 = $vsup*(floor(code/32) % 2)
  let b4 = $vsup*(floor(code/16) % 2)
  let b3 = $vsup*(floor(code/8) % 2)
  let b2 = $vsup*(floor(code/4) % 2)
  let b1 = $vsup*(floor(code/2) % 2)
  let b0 = $vsup*(code % 2)
  alter vf180 dc = $&f
  alter vd5 dc = $&b5
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  sp lin 1 2.45e9 2.45e9
  echo "entry $entry"
  wrdata chain16.dat s_2_1
  destroy all
end
.endc
.end
