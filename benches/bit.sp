arrsteer bit: S-parameters of the 180 deg bit in both states
*--------------------------------------------------------------------
* bit.sp   180 deg bit, both states, corner and drift conditions
*--------------------------------------------------------------------
* The coils are the values the chain places around the bit's core.
* Files: bit_f0.s2p and bit_f1.s2p at the corner's own temperature and
* supply, then drift_tTEMP_vVDD_fF.s2p at 27 C, 1.8 V and the four ends.

.include cells/arrsteer_bit180.spice
.include cells/arrsteer_coil.spice

Vdd    vdd   0 {vdd}
Vf180  f180s 0 0
Rf180  f180s F180 1k

Xdut   IN OUT LPA LPB HPA HPB F180 vdd 0 arrsteer_bit180

* low-pass series coil and high-pass shunt coils
Xl_lp  LPA LPB arrsteer_coil lval=3.2n
Xl_ha  HPA 0   arrsteer_coil lval=2.5n
Xl_hb  HPB 0   arrsteer_coil lval=2.5n

* 50 ohm ports at 0 V DC
Vp1 IN  0 dc 0 ac 1 portnum 1 z0 50
Vp2 OUT 0 dc 0 ac 1 portnum 2 z0 50

Btemp ntemp 0 V = temper

.control
set num_threads=1
op
let vsupply = v(vdd)
let tcorner = v(ntemp)
set vsup = $&vsupply
set tsup = $&tcorner

*==== corner's own condition ===========================================
alter vf180 dc = 0
sp lin 11 2.40e9 2.50e9
let Rbase = 50
wrs2p bit_f0.s2p
destroy all
alter vf180 dc = $vsup
sp lin 11 2.40e9 2.50e9
let Rbase = 50
wrs2p bit_f1.s2p
destroy all

*==== 27 C, 1.8 V and the four ends ====================================
* The loops also pass 27 C at the end supplies and the end temperatures
* at 1.8 V; only the nominal point and the four ends are simulated.
foreach vcond 1.8 1.62 1.98
 foreach tcond 27 -40 105
  let nominal = ($vcond eq 1.8) + ($tcond eq 27)
  if nominal ne 1
  option temp=$tcond
  alter vdd dc = $vcond
  alter vf180 dc = 0
  sp lin 11 2.40e9 2.50e9
  let Rbase = 50
  wrs2p drift_t{$tcond}_v{$vcond}_f0.s2p
  destroy all
  alter vf180 dc = $vcond
  sp lin 11 2.40e9 2.50e9
  let Rbase = 50
  wrs2p drift_t{$tcond}_v{$vcond}_f1.s2p
  destroy all
  end
 end
end

*==== corner restored ==================================================
option temp=$tsup
alter vdd dc = $vsup
.endc
.end
