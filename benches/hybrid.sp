arrsteer hybrid: passive hybrid with ideal reflective loads round the circle
*--------------------------------------------------------------------
* hybrid.sp   branch-line hybrid loss and match round Gamma
*--------------------------------------------------------------------
* P2 and P3 see identical lossless loads, shorted 50 ohm lines whose
* delay sets the reflection angle at 2.45 GHz; the angle drifts by
* 2 % of itself across the band. S21 of the two-port RFIN -> RFOUT is
* then the hybrid's two-pass loss for that angle. The worst used arc
* is the 272 deg arc placed to avoid the lossiest angles, the range
* that the loads give at typical.

.include cells/arrsteer_hybrid.spice

.param theta=0 arc=272
.param tdel={(180-theta)/(720*2.45e9)+1e-15}

Vdd   nvdd 0 {vdd}

* centring state 4 (CEN 100) through 1 kohm
Vcen2 cen2s 0 {vdd}
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k
Xhyb  RFIN P2 P3 RFOUT CEN2 CEN1 CEN0 nvdd 0 arrsteer_hybrid
Tl2   P2 0 s2 0 Z0=50 TD={tdel}
Rs2   s2 0 1u
Tl3   P3 0 s3 0 Z0=50 TD={tdel}
Rs3   s3 0 1u
V1    RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2    RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let nang = 36
let ilv = vector(nang)
let rlv = vector(nang)
let ang = vector(nang)

* round the circle, loss at the worst of 2.40, 2.45 and 2.50 GHz
let k = 0
while k < nang
  let th = -180 + 10*k
  let ang[k] = th
  alterparam theta = $&th
  reset
  sp lin 3 2.40e9 2.50e9
  let il = -db(s_2_1)
  let rl = -db(s_1_1)
  let ilv[k] = vecmax(il)
  let rlv[k] = vecmin(rl)
  let k = k + 1
end
let ilmin = vecmin(ilv)
let ilmax = vecmax(ilv)
let rlmin = vecmin(rlv)

* best place for the used arc: the window of 360 - arc deg with the
* highest mean loss is left unused
let nfree = floor((360 - 272)/10 + 0.5)
let best = 1e9
let bestc = 0
let k = 0
while k < nang
  let worst = 0
  let j = nfree
  while j < nang
    let idx = k + j
    if idx >= nang
      let idx = idx - nang
    end
    if ilv[idx] > worst
      let worst = ilv[idx]
    end
    let j = j + 1
  end
  if worst < best
    let best = worst
    let bestc = ang[k] + 5*nfree
  end
  let k = k + 1
end
if bestc > 180
  let bestc = bestc - 360
end
let kmax = 0
let k = 0
while k < nang
  if ilv[k] = ilmax
    let kmax = ang[k]
  end
  let k = k + 1
end

echo "hyb_il_circle_min_db = $&ilmin"
echo "hyb_il_circle_max_db = $&ilmax"
echo "hyb_il_worst_angle_deg = $&kmax"
echo "hyb_il_arc_max_db = $&best"
echo "hyb_arc_unused_centre_deg = $&bestc"
echo "hyb_rl_reflective_min_db = $&rlmin"

* matched loads, for the hybrid's own return loss
alter rs2 = 50
alter rs3 = 50
sp lin 3 2.40e9 2.50e9
let rl50 = vecmin(-db(s_1_1))
let il50 = vecmax(-db(s_2_1))

echo "hyb_rl_matched_db = $&rl50"
echo "hyb_isolation_matched_db = $&il50"
.endc
.end
