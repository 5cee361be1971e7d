arrsteer model: S-parameters of the passive network at every state and condition
*--------------------------------------------------------------------
* passive.sp   RF path without its varactors, ports on inner nets
*--------------------------------------------------------------------
* passive.inc is written by the model bench from the simulated netlist:
* the loads without their varactors (arrsteer_loads_passive) and the top
* without the channel-resistance estimates and control blocks
* (arrsteer_passive), with the varactor nets, the RF nodes, VRET and the
* hybrid's load ports brought out as ports. The bank switches are
* transistors, so the network is simulated at each condition.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_hybrid.spice
.include passive.inc

Vdd    vdd 0 {vdd}

* centring inputs through 1 kohm
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

Xpas RFIN RFOUT 0 0 0 0 0 0 CEN2 CEN1 CEN0 0 0 vdd 0
+    A1 A2 B1 B2 A1V A2V B1V B2V VRET P2 P3 arrsteer_passive

* ports, in the order the model reads them; every one is driven in
* turn, so the currents give the admittance matrix directly. ngspice's
* .sp slows down sharply past eight ports (30 s and more for ten).
Vp1   RFIN  0 dc 0 ac 0
Vp2   RFOUT 0 dc 0 ac 0
Vp3   A1    0 dc 0 ac 0
Vp4   A2    0 dc 0 ac 0
Vp5   B1    0 dc 0 ac 0
Vp6   B2    0 dc 0 ac 0
Vp7   A1V   0 dc 0 ac 0
Vp8   A2V   0 dc 0 ac 0
Vp9   B1V   0 dc 0 ac 0
Vp10  B2V   0 dc 0 ac 0
Vp11  VRET  0 dc 0 ac 0
Vp12  P2    0 dc 0 ac 0
Vp13  P3    0 dc 0 ac 0

.control
set num_threads=1
set appendwrite
set wr_singlescale
set wr_vecnames

*==== nine conditions, eight states, thirteen driven ports ==============
foreach vcond 1.62 1.8 1.98
  alter vdd dc = $vcond
  foreach tcond -40 27 105
    option temp=$tcond
    foreach state 0 1 2 3 4 5 6 7
      let c2 = $vcond*(floor($state/4) % 2)
      let c1 = $vcond*(floor($state/2) % 2)
      let c0 = $vcond*($state % 2)
      alter vcen2 dc = $&c2
      alter vcen1 dc = $&c1
      alter vcen0 dc = $&c0
      foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13
        alter vp{$port} ac = 1
        ac lin 3 2.40e9 2.50e9
        echo "point $tcond $vcond $state $port"
        wrdata passive.dat i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12) i(vp13)
        destroy all
        alter vp{$port} ac = 0
      end
    end
  end
end
.endc
.end
