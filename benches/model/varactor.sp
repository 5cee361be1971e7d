arrsteer model: two-port admittance of each varactor finger kind
*--------------------------------------------------------------------
* varactor.sp   finger admittance over VGS, VSB and temperature
*--------------------------------------------------------------------
* fingers.inc is written by the model bench from the simulated netlist:
* one finger of each kind found in the loads, its source-drain and gate
* each on a 50 ohm port through 1 F, biased from vsb and vg through 1 H.

.include fingers.inc

Vsb nsb 0 0.45
Vg  ng  0 0.90

.control
set num_threads=1
set appendwrite
set wr_singlescale
set wr_vecnames

*==== VGS -0.3 to 1.1 V by 20 mV, VSB 0 to 1 V by 0.1 V ================
foreach tcond -40 27 105
  option temp=$tcond
  foreach vsb 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
    alter vsb dc = $vsb
    let k = 0
    while k < 71
      let vgate = $vsb - 0.3 + 0.02*k
      alter vg dc = $&vgate
      sp lin 3 2.40e9 2.50e9
      let vgs = -0.3 + 0.02*k
      echo "point $tcond $vsb $&vgs"
      wrdata varactor.dat all
      destroy all
      let k = k + 1
    end
  end
end
.endc
.end
