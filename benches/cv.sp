arrsteer cv: varactor C-V width, centre and Q at three temperatures
*--------------------------------------------------------------------
* cv.sp   varactor unit C-V and Q against temperature
*--------------------------------------------------------------------
* Two-finger slice of the load varactor (L = 0.55 um, W = 10 um, the
* load's diffusion per finger), source and drain
* on the RF node at VSB = 0.45 V, gate swept. C and Q come from a
* 2.45 GHz small-signal run of the kit model, which is quasi-static,
* so the model Q has no channel resistance in it. The hand Q uses the
* C-V centre as the threshold, with mu Cox from the channel
* conductance of a twin device at 1 mV drain-source.

.param vsb=0.45 vgs=0.5

* C-V unit
Vsb  nsb 0 {vsb}
Rsb  nsb nrf 1meg
Vac  nac 0 dc 0 ac 1
Cac  nac nrf 1
Vg   ng 0 {vsb+vgs}
XV1  nrf ng nrf 0 sky130_fd_pr__nfet_01v8 L=0.55 W=10 nf=2 ad=1.45 as=1.51 pd=0.58 ps=1.0

* conductance twin
Vgd  ngd 0 {vsb+vgs}
Vsd  nsd 0 {vsb}
Vds  ndd nsd 1m
XV2  ndd ngd nsd 0 sky130_fd_pr__nfet_01v8 L=0.55 W=10 nf=2 ad=1.45 as=1.51 pd=0.58 ps=1.0

Vdd  nvdd 0 {vdd}

* drawn loads and one schematic varactor, each RF node driven through
* 1 F and biased from VCTL through 1 H, so that the bias adds no loss
.include cells/arrsteer_loads.spice
Vlctl nlctl 0 {vsb}
Vlret nlret 0 {vsb+vgs}
Rlpa  lpa 0 1meg
Rlpb  lpb 0 1meg
Xload lpa la1 la2 lpb lb1 lb2 la1v la2v lb1v lb2v nlctl nlret 0 arrsteer_loads
Xsch  lsch nlret 0 arrsteer_loads_varactor

Vqsch nqsch 0 dc 0 ac 1
Cqsch nqsch lsch 1
Lqsch lsch nlctl 1
Vqa1v nqa1v 0 dc 0 ac 1
Cqa1v nqa1v la1v 1
Lqa1v la1v nlctl 1
Vqa2v nqa2v 0 dc 0 ac 1
Cqa2v nqa2v la2v 1
Lqa2v la2v nlctl 1
Vqb1v nqb1v 0 dc 0 ac 1
Cqb1v nqb1v lb1v 1
Lqb1v lb1v nlctl 1
Vqb2v nqb2v 0 dc 0 ac 1
Cqb2v nqb2v lb2v 1
Lqb2v lb2v nlctl 1

.control
set num_threads=1
let npts = 49
let omega = 2*3.14159265*2.45e9
let lch = 0.5e-6
let wch = 10e-6
foreach tc -40 27 105
  option temp=$tc
  let cv = vector(npts)
  let qv = vector(npts)
  let gv = vector(npts)
  let vv = vector(npts)
  let k = 0
  while k < npts
    let vgsk = -0.1 + 0.025*k
    let vv[k] = vgsk
    let vgabs = 0.45 + vgsk
    alter vg dc = $&vgabs
    alter vgd dc = $&vgabs
    ac lin 1 2.45e9 2.45e9
    let yin = -i(vac)
    let cv[k] = imag(yin)/omega
    let qv[k] = imag(yin)/real(yin)
    op
    let gv[k] = -i(vds)/1e-3
    let k = k + 1
  end
  let cmax = cv[npts-1]
  let cmin = cv[0]
  let cgeo = sqrt(cmax*cmin)
  let c20 = cmin + 0.2*(cmax-cmin)
  let c80 = cmin + 0.8*(cmax-cmin)
  let v20 = 0
  let v80 = 0
  let vcen = 0
  let k = 1
  while k < npts
    if cv[k-1] < c20 & cv[k] >= c20
      let v20 = vv[k-1] + (c20-cv[k-1])/(cv[k]-cv[k-1])*0.025
    end
    if cv[k-1] < c80 & cv[k] >= c80
      let v80 = vv[k-1] + (c80-cv[k-1])/(cv[k]-cv[k-1])*0.025
    end
    if cv[k-1] < cgeo & cv[k] >= cgeo
      let vcen = vv[k-1] + (cgeo-cv[k-1])/(cv[k]-cv[k-1])*0.025
    end
    let k = k + 1
  end
  if v20 = 0 | v80 = 0 | vcen = 0
    echo "cv: transition not found at $tc C"
    quit 1
  end

  * strong-inversion slope of the channel conductance gives mu Cox W/L
  let kk = npts - 1
  let mucox = (gv[kk] - gv[kk-4])/(vv[kk] - vv[kk-4])*lch/wch
  let cox = (cmax - cmin)/(wch*lch)
  let mu = mucox/cox

  * hand and model Q at the code-0 end, 0.35 V above the centre
  let vq = vcen + 0.35
  let kq = floor((vq + 0.1)/0.025 + 0.5)
  let vov = vv[kq] - vcen
  let qhand = 12*mu*vov/(omega*lch*lch)
  let qmodel = qv[kq]
  let rest250 = lch/(12*250e-6*mucox*vov)

  let tn = $tc
  if tn < 0
    set tl = m40
  else
    set tl = $tc
  end
  let width = 1000*(v80-v20)
  let cmaxu = cmax/wch*1e9
  let cminu = cmin/wch*1e9
  let ratio = cmax/cmin
  let mucm = mu*1e4
  echo "cv_width_mv_$tl = $&width"
  echo "cv_centre_v_$tl = $&vcen"
  echo "cv_cmax_ff_per_um_$tl = $&cmaxu"
  echo "cv_cmin_ff_per_um_$tl = $&cminu"
  echo "cv_ratio_$tl = $&ratio"
  echo "cv_mu_cm2_per_vs_$tl = $&mucm"
  echo "cv_q_model_$tl = $&qmodel"
  echo "cv_q_hand_$tl = $&qhand"
  echo "cv_rest_w250_ohm_$tl = $&rest250"

  * loads against the schematic varactor, 0.35 V below, at and above the centre
  set vcenter = "$&vcen"
  foreach point 0 1 2
    if $point = 0
      set pname = dep
    end
    if $point = 1
      set pname = cen
    end
    if $point = 2
      set pname = inv
    end
    let vgl = 0.45 + $vcenter + 0.35*($point - 1)
    alter vlret dc = $&vgl
    ac lin 1 2.45e9 2.45e9
    let ysch = -i(vqsch)
    let ya1v = -i(vqa1v)
    let ya2v = -i(vqa2v)
    let yb1v = -i(vqb1v)
    let yb2v = -i(vqb2v)
    let qsch = imag(ysch)/real(ysch)
    let qa1v = imag(ya1v)/real(ya1v)
    let qa2v = imag(ya2v)/real(ya2v)
    let qb1v = imag(yb1v)/real(yb1v)
    let qb2v = imag(yb2v)/real(yb2v)
    let csch = 1e15*imag(ysch)/omega
    let ca1v = 1e15*imag(ya1v)/omega
    let ca2v = 1e15*imag(ya2v)/omega
    echo "cv_q_sch_{$pname}_$tl = $&qsch"
    echo "cv_q_a1v_{$pname}_$tl = $&qa1v"
    echo "cv_q_a2v_{$pname}_$tl = $&qa2v"
    echo "cv_q_b1v_{$pname}_$tl = $&qb1v"
    echo "cv_q_b2v_{$pname}_$tl = $&qb2v"
    echo "cv_c_sch_ff_{$pname}_$tl = $&csch"
    echo "cv_c_a1v_ff_{$pname}_$tl = $&ca1v"
    echo "cv_c_a2v_ff_{$pname}_$tl = $&ca2v"
  end
end
.endc
.end
