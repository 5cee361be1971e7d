arrsteer trim16: sixteen-state trim of the chain, checked at the four ends
*--------------------------------------------------------------------
* trim16.sp   S21 at 2.45 GHz, sixteen-state table, five conditions
*--------------------------------------------------------------------
* The tester's measurement sets the centring state, then measures the
* bit's step at four of its codes; the product's trim chooses the
* table of sixteen states over both arcs from it during the run. Its
* entries are then simulated at 27 C, 1.8 V and at the four ends. The
* post script chooses the table again from the same measurement and
* refuses a run that simulated other entries.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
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

*==== bit step at 27 C, 1.8 V ===========================================
option temp=27
alter vdd dc = 1.8
let c2 = 1.8*(floor($chosen/4) % 2)
let c1 = 1.8*(floor($chosen/2) % 2)
let c0 = 1.8*($chosen % 2)
alter vcen2 dc = $&c2
alter vcen1 dc = $&c1
alter vcen0 dc = $&c0
alter vf180 dc = 1.8
* BIT_STEP_CODES of arrsteer/trim.py, which trim_codes.py keeps among the measured codes
foreach code 0 21 41 63
  let b5 = 1.8*(floor($code/32) % 2)
  let b4 = 1.8*(floor($code/16) % 2)
  let b3 = 1.8*(floor($code/8) % 2)
  let b2 = 1.8*(floor($code/4) % 2)
  let b1 = 1.8*(floor($code/2) % 2)
  let b0 = 1.8*($code % 2)
  alter vd5 dc = $&b5
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  sp lin 1 2.45e9 2.45e9
  let Rbase = 50
  wrs2p step_s{$chosen}_{$code}.s2p
  destroy all
end

*==== table chosen from the measurement =================================
shell PYTHONPATH=$ROOT python3 $ROOT/benches/trim16_post.py --table .
load table.raw
set table = ( $&entry )
destroy all

*==== table entries at 27 C, 1.8 V and the four ends ====================
* An entry is 64 x F180 + code.
foreach vcond 1.8 1.62 1.98
 foreach tcond 27 -40 105
  let nominal = ($vcond eq 1.8) + ($tcond eq 27)
  if nominal ne 1
  option temp=$tcond
  alter vdd dc = $vcond
  let c2 = $vcond*(floor($chosen/4) % 2)
  let c1 = $vcond*(floor($chosen/2) % 2)
  let c0 = $vcond*($chosen % 2)
  alter vcen2 dc = $&c2
  alter vcen1 dc = $&c1
  alter vcen0 dc = $&c0
  foreach entry $table
    let code = $entry % 64
    let f = $vcond*floor($entry/64)
    let b5 = $vcond*(floor(code/32) % 2)
    let b4 = $vcond*(floor(code/16) % 2)
    let b3 = $vcond*(floor(code/8) % 2)
    let b2 = $vcond*(floor(code/4) % 2)
    let b1 = $vcond*(floor(code/2) % 2)
    let b0 = $vcond*(code % 2)
    alter vf180 dc = $&f
    alter vd5 dc = $&b5
    alter vd4 dc = $&b4
    alter vd3 dc = $&b3
    alter vd2 dc = $&b2
    alter vd1 dc = $&b1
    alter vd0 dc = $&b0
    sp lin 1 2.45e9 2.45e9
    let Rbase = 50
    wrs2p end_t{$tcond}_v{$vcond}_s{$chosen}_e{$entry}.s2p
    destroy all
  end
  end
 end
end
.endc
.end
