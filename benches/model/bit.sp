arrsteer model: S-parameters of the 180 deg bit at every condition
*--------------------------------------------------------------------
* bit.sp   the bit as the chain places it, both states
*--------------------------------------------------------------------
* Wired as bit.sp, with the coils the chain places around the core and
* F180 through its driver at the supply. join.inc is written by the
* model bench and holds the chain's route load at the bit's input
* (Cwire_join of arrsteer360), so that the cascade with the shifter's
* two-port matches the chain.

.include cells/arrsteer_bit180.spice
.include cells/arrsteer_coil.spice
.include join.inc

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

.control
set num_threads=1
set appendwrite
set wr_singlescale
set wr_vecnames

*==== nine conditions, both bit states ==================================
foreach vcond 1.62 1.8 1.98
  alter vdd dc = $vcond
  foreach tcond -40 27 105
    option temp=$tcond
    foreach bit 0 1
      let f = $vcond*$bit
      alter vf180 dc = $&f
      sp lin 3 2.40e9 2.50e9
      echo "point $tcond $vcond $bit"
      wrdata bit.dat s_1_1 s_1_2 s_2_1 s_2_2
      destroy all
    end
  end
end
.endc
.end
