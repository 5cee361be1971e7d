arrsteer hybrid: passive hybrid with ideal reflective loads round the circle, every MIM density and centring state
*--------------------------------------------------------------------
* hybrid.sp   branch-line hybrid loss and match round Gamma
*--------------------------------------------------------------------
* P2 and P3 see identical lossless loads, shorted 50 ohm lines whose
* delay sets the reflection angle at 2.45 GHz; the angle drifts by
* 2 % of itself across the band. S21 of the two-port RFIN -> RFOUT is
* then the hybrid's two-pass loss for that angle. The worst used arc
* is the 272 deg arc placed to avoid the lossiest angles, the range
* that the loads give at typical.
*
* The kit's cap corners move both the MIM area density
* (sw_cap_mim_ca, per um2) and the edge growth (sw_cap_mim_dw), so
* small bank units move further than the fixed MIMs. alterparam cannot
* reach the kit's parameters, so the corner's own pair is solved from
* two probe MIMs, and every hybrid MIM is then altered to the value
* that the kit's low, nominal or high pair would give it. The corner's
* own density runs first.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_hybrid.spice

Vdd   nvdd 0 {vdd}

* centring state through 1 kohm
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k
Xhyb  RFIN P2 P3 RFOUT CEN2 CEN1 CEN0 nvdd 0 arrsteer_hybrid
Tl2   P2 0 s2 0 Z0=50 TD=0.1n
Rs2   s2 0 1u
Tl3   P3 0 s3 0 Z0=50 TD=0.1n
Rs3   s3 0 1u
V1    RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2    RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* bank probes, own drivers, same state
Xpd2  CEN2 pen2 penb2 nvdd 0 arrsteer_hybrid_driver
Xpd1  CEN1 pen1 penb1 nvdd 0 arrsteer_hybrid_driver
Xpd0  CEN0 pen0 penb0 nvdd 0 arrsteer_hybrid_driver
Xpin  pin  pen2 pen1 pen0 penb2 penb1 penb0 0 arrsteer_hybrid_bank_in
Xpld  pld  pen2 pen1 pen0 penb2 penb1 penb0 0 arrsteer_hybrid_bank_load
Vpin  pin  0 dc 0 ac 1
Vpld  pld  0 dc 0 ac 1

* density probes
Xma   ma 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xmb   mb 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
Vma   ma 0 dc 0 ac 1
Vmb   mb 0 dc 0 ac 1

* one unit of each bank, switch on
Xuin  uin  nvdd 0 0 arrsteer_hybrid_unit_in
Xuld  uld  nvdd 0 0 arrsteer_hybrid_unit_load
Vuin  uin  0 dc 0 ac 1
Vuld  uld  0 dc 0 ac 1

.control
set num_threads=1
let nang = 36
let nstate = 8
let ndens = 4
let omega = 2*3.14159265*2.45e9
let ilv = vector(nang)
let rlv = vector(nang)
let ang = vector(nang)
let rlsd = vector(ndens*nstate)
let ilsd = vector(ndens*nstate)
let cin = vector(ndens*nstate)
let cld = vector(ndens*nstate)
let ilmin_s = vector(nstate)
let ilmax_s = vector(nstate)
let kmax_s = vector(nstate)
let centre_s = vector(nstate)
let rl50_s = vector(nstate)
let iso50_s = vector(nstate)
let qin_s = vector(nstate)
let qld_s = vector(nstate)

* scalars made here, in the constants plot, survive the destroy that
* follows each analysis; without it every sp plot is kept and the run
* grows by megabytes per angle
let d = 0
let s = 0
let k = 0
let j = 0
let idx = 0
let th = 0
let tdel = 0
let best = 0
let bestc = 0
let worst = 0
let cad = 0
let dwd = 0
let c2 = 0
let c1 = 0
let c0 = 0
let vsup = 0
let m = 0
let cnew = 0
let ratio = 0
let dwown = 0
let caown = 0

op
let vsup = v(nvdd)
destroy all

* the corner's own MIM pair, from C = ca (W + dw)^2 at W = 10 and 50
ac lin 1 2.45e9 2.45e9
let ratio = sqrt(imag(-i(vma))/imag(-i(vmb)))
let dwown = (50*ratio - 10)/(1 - ratio)
let caown = imag(-i(vmb))/omega/(50 + dwown)^2
destroy all
let nmim = 48
let cown = vector(nmim)
let m = 0
foreach b xhyb.xbank1 xhyb.xbank2 xhyb.xbank3 xhyb.xbank4 xpin xpld
  foreach u xcf xu0.xc xu1.xc xu2.xc xu3.xc xu4.xc xu5.xc xu6.xc
    let cown[m] = @c.{$b}.{$u}.c1[capacitance]
    let m = m + 1
  end
end
let densown = caown/2e-15
echo "hyb_mim_density_own = $&densown"

* density sets: own, then the kit's low, nominal and high
let cav = vector(ndens)
let dwv = vector(ndens)
let cav[1] = 1.78e-15
let dwv[1] = 0.055
let cav[2] = 2.0e-15
let dwv[2] = 0.15
let cav[3] = 2.23e-15
let dwv[3] = 0.245
let nfree = floor((360 - 272)/10 + 0.5)

let d = 0
while d < ndens
  if d > 0
    let cad = cav[d]
    let dwd = dwv[d]
    let m = 0
    foreach b xhyb.xbank1 xhyb.xbank2 xhyb.xbank3 xhyb.xbank4 xpin xpld
      foreach u xcf xu0.xc xu1.xc xu2.xc xu3.xc xu4.xc xu5.xc xu6.xc
        let cnew = cad*(sqrt(cown[m]/caown) + dwd - dwown)^2
        alter c.{$b}.{$u}.c1 = $&cnew
        let m = m + 1
      end
    end
  end

  let s = 0
  while s < nstate
    let c2 = $&vsup*(floor(s/4) % 2)
    let c1 = $&vsup*(floor(s/2) % 2)
    let c0 = $&vsup*(s % 2)
    alter vcen2 dc = $&c2
    alter vcen1 dc = $&c1
    alter vcen0 dc = $&c0
    alter rs2 = 1u
    alter rs3 = 1u

    * round the circle, loss at the worst of 2.40, 2.45 and 2.50 GHz;
    * the delay is altered, because a reset per angle re-reads the
    * kit models and takes seconds
    let k = 0
    while k < nang
      let th = -180 + 10*k
      let ang[k] = th
      let tdel = (180 - th)/(720*2.45e9) + 1e-15
      alter tl2 td = $&tdel
      alter tl3 td = $&tdel
      sp lin 3 2.40e9 2.50e9
      let ilv[k] = vecmax(-db(s_2_1))
      let rlv[k] = vecmin(-db(s_1_1))
      destroy all
      let k = k + 1
    end

    * best place for the used arc: the window of 360 - arc deg with
    * the highest loss is left unused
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
    let ilsd[d*nstate + s] = best
    let rlsd[d*nstate + s] = vecmin(rlv)

    * bank capacitance and on-state unit Q at 2.45 GHz
    ac lin 1 2.45e9 2.45e9
    let cin[d*nstate + s] = imag(-i(vpin))/omega
    let cld[d*nstate + s] = imag(-i(vpld))/omega
    if d = 0
      let qin_s[s] = imag(-i(vuin))/real(-i(vuin))
      let qld_s[s] = imag(-i(vuld))/real(-i(vuld))
    end
    destroy all

    if d = 0
      let ilmin_s[s] = vecmin(ilv)
      let ilmax_s[s] = vecmax(ilv)
      let centre_s[s] = bestc
      let k = 0
      while k < nang
        if ilv[k] = ilmax_s[s]
          let kmax_s[s] = ang[k]
        end
        let k = k + 1
      end

      * matched loads, for the hybrid's own return loss
      alter rs2 = 50
      alter rs3 = 50
      sp lin 3 2.40e9 2.50e9
      let rl50_s[s] = vecmin(-db(s_1_1))
      let iso50_s[s] = vecmax(-db(s_2_1))
      destroy all
    end
    let s = s + 1
  end
  let d = d + 1
end

* every density and state
let d = 1
while d < ndens
  if d = 1
    set dname = d0890
  end
  if d = 2
    set dname = d1000
  end
  if d = 3
    set dname = d1115
  end
  let s = 0
  let rlb = -1e9
  let sb = 0
  while s < nstate
    let rl = rlsd[d*nstate + s]
    let il = ilsd[d*nstate + s]
    echo "hyb_rl_{$dname}_s{$&s}_db = $&rl"
    echo "hyb_il_arc_{$dname}_s{$&s}_db = $&il"
    if rl > rlb
      let rlb = rl
      let sb = s
    end
    let s = s + 1
  end
  echo "hyb_rl_best_{$dname}_db = $&rlb"
  echo "hyb_state_best_{$dname} = $&sb"

  * bank ratio and largest step, with the off switches
  let i0 = d*nstate
  let rin = cin[i0 + nstate - 1]/cin[i0]
  let rld = cld[i0 + nstate - 1]/cld[i0]
  let stepmax = 0
  let stepmin = 1
  let s = 0
  while s < nstate - 1
    let stin = cin[i0 + s + 1]/cin[i0 + s] - 1
    let stld = cld[i0 + s + 1]/cld[i0 + s] - 1
    let stepmax = max(stepmax, max(stin, stld))
    let stepmin = min(stepmin, min(stin, stld))
    let s = s + 1
  end
  let stepmax = 100*stepmax
  let stepmin = 100*stepmin
  let cin0 = 1e12*cin[i0]
  let cin7 = 1e12*cin[i0 + nstate - 1]
  let cld0 = 1e12*cld[i0]
  let cld7 = 1e12*cld[i0 + nstate - 1]
  echo "hyb_bank_in_c0_{$dname}_pf = $&cin0"
  echo "hyb_bank_in_c7_{$dname}_pf = $&cin7"
  echo "hyb_bank_load_c0_{$dname}_pf = $&cld0"
  echo "hyb_bank_load_c7_{$dname}_pf = $&cld7"
  echo "hyb_bank_ratio_in_{$dname} = $&rin"
  echo "hyb_bank_ratio_load_{$dname} = $&rld"
  echo "hyb_bank_step_max_{$dname}_pct = $&stepmax"
  echo "hyb_bank_step_min_{$dname}_pct = $&stepmin"
  let d = d + 1
end

* switch Q, one unit on
let qin = vecmin(qin_s)
let qld = vecmin(qld_s)
echo "hyb_switch_q_in = $&qin"
echo "hyb_switch_q_load = $&qld"

* the corner's own density, in the state with the best reflective match
let sbest = 0
let rlbest = -1e9
let s = 0
while s < nstate
  if rlsd[s] > rlbest
    let rlbest = rlsd[s]
    let sbest = s
  end
  let s = s + 1
end
let ilmin = ilmin_s[sbest]
let ilmax = ilmax_s[sbest]
let kmax = kmax_s[sbest]
let best = ilsd[sbest]
let bestc = centre_s[sbest]
let rl50 = rl50_s[sbest]
let il50 = iso50_s[sbest]

echo "hyb_state_best = $&sbest"
echo "hyb_il_circle_min_db = $&ilmin"
echo "hyb_il_circle_max_db = $&ilmax"
echo "hyb_il_worst_angle_deg = $&kmax"
echo "hyb_il_arc_max_db = $&best"
echo "hyb_arc_unused_centre_deg = $&bestc"
echo "hyb_rl_reflective_min_db = $&rlbest"
echo "hyb_rl_matched_db = $&rl50"
echo "hyb_isolation_matched_db = $&il50"
.endc
.end
