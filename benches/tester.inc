* tester.inc   tester's 27 C, 1.8 V measurement and state choice
*--------------------------------------------------------------------
* Included by the RF benches after their sources. Measures S11 and S21
* at the trim's codes in every centring state at 27 C and 1.8 V, lets
* the product's trim code choose the state, and leaves $chosen, $vsup
* (the corner's supply) and $tsup (its temperature) for the bench's own
* control section, with the corner's conditions restored. The bench
* needs DC sources vd5..vd0 and vcen2..vcen0 that are 0 V in its op.

Btemp ntemp 0 V = temper

.control
set num_threads=1
op
let vsupply = v(vdd)
let tcorner = v(ntemp)
set vsup = $&vsupply
set tsup = $&tcorner

*==== measurement, every state =========================================
option temp=27
alter vdd dc = 1.8
foreach state 0 1 2 3 4 5 6 7
  let c2 = 1.8*(floor($state/4) % 2)
  let c1 = 1.8*(floor($state/2) % 2)
  let c0 = 1.8*($state % 2)
  alter vcen2 dc = $&c2
  alter vcen1 dc = $&c1
  alter vcen0 dc = $&c0
  foreach code $trim_codes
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
    sp lin 3 2.40e9 2.50e9
    let Rbase = 50
    wrs2p meas_s{$state}_{$code}.s2p
    * every analysis keeps its plot, 4.6 GB in a run, unless destroyed
    destroy all
  end
end

*==== state choice =====================================================
* The product's trim code picks the state and writes it as a one-point
* raw file, because ngspice reads numbers back from nothing else.
shell PYTHONPATH=$ROOT python3 -m arrsteer.sparams --choose .
load state.raw
set chosen = $&state

*==== corner restored ==================================================
option temp=$tsup
alter vdd dc = $vsup
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
let c2 = $vsup*(floor($chosen/4) % 2)
let c1 = $vsup*(floor($chosen/2) % 2)
let c0 = $vsup*($chosen % 2)
alter vcen2 dc = $&c2
alter vcen1 dc = $&c1
alter vcen0 dc = $&c0
.endc
