arrsteer settle: control settling after full-scale code steps
*--------------------------------------------------------------------
* settle.sp   VCTL and varactor VGS settling, 0->63 and 63->0
*--------------------------------------------------------------------
* Code 0 -> 63 at 0.5 us and 63 -> 0 at 3.5 us. Each varactor node's
* VCTL and each varactor's VGS (VRET minus the node) must stay within
* 5.5 mV of its final value; the final value is the mean of the last
* 0.2 us before the next step.

.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include benches/nodesets.inc

Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* all six bits together, 1 ns edges through 1 kohm
Vd5 d5s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vd4 d4s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vd3 d3s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vd2 d2s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vd1 d1s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vd0 d0s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Rd5 d5s D5 1k
Rd4 d4s D4 1k
Rd3 d3s D3 1k
Rd2 d2s D2 1k
Rd1 d1s D1 1k
Rd0 d0s D0 1k

* centring state 4 (CEN 100) through 1 kohm
Vcen2 cen2s 0 {vdd}
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

Rin   RFIN 0 50
Rout  RFOUT 0 50

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer

.control
set num_threads=1
save v(xdut.a1v) v(xdut.a2v) v(xdut.b1v) v(xdut.b2v) v(xdut.vret)
tran 2n 6.5u 0 5n
let band = 5.5e-3
let worst = 0
let upwin = (time gt 0.5u) * (time lt 3.5u)
let dnwin = (time gt 3.5u)
let upfin = (time gt 3.3u) * (time lt 3.5u)
let dnfin = (time gt 6.3u)
let n = 0
foreach node a1v a2v b1v b2v
  let vc = v(xdut.$node)
  let vg = v(xdut.vret) - v(xdut.$node)
  foreach sig vc vg
    let up = mean(($sig) * upfin)/mean(upfin)
    let dn = mean(($sig) * dnfin)/mean(dnfin)
    let tup = vecmax((abs($sig - up) gt band) * upwin * time) - 0.5u
    let tdn = vecmax((abs($sig - dn) gt band) * dnwin * time) - 3.5u
    if tup > worst
      let worst = tup
    end
    if tdn > worst
      let worst = tdn
    end
    if tup > 2.9u | tdn > 2.9u
      echo "settle: $sig of $node never entered the band"
    end
    let n = n + 1
  end
end
if n < 8
  echo "settle: not every signal was measured"
  quit 1
end
let tus = worst*1e6
echo "t_settle_us = $&tus"
.endc
.end
