* arrsteer bias block: VMID, VRET tracking, g(T), loops and settling
*--------------------------------------------------------------------
* bias.sp   bias block against temperature and supply
*--------------------------------------------------------------------

*--------------------------------------------------------------------
* Main instance, loops closed
*--------------------------------------------------------------------
vdd     vdd     0       {vdd}
vmsrc   vmtap   0       0.4495
rmid    vmtap   vmid    60k
vmref   vmref0  0       0.4495
rmref   vmref0  vmref   60k
rmload  vmref   0       1e12
vctl    vcsrc   0       pwl(0 0.1 1u 0.1 1.5u 0.8 5u 0.8 5.5u 0.1 9u 0.1)
rctl    vcsrc   vctl    1k
xbias   vmid vctl vret ibuf vdd 0 vret vrepl vrepl arrsteer_bias
vib     ibuf    ibufd   0
xibuf   ibufd   ibufd   0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload   vret    vctl    0 varload

*--------------------------------------------------------------------
* Loop-gain copies, each broken at its sense port
*--------------------------------------------------------------------
* follower loop
vmsrc1  vmtap1  0       0.4495
rmid1   vmtap1  vmid1   60k
xbias1  vmid1 vctl1 vret1 ibuf1 vdd 0 vret1 vrepl1 vrepls1 arrsteer_bias
vctl1   vctl1   0       0.4495
xibuf1  ibuf1   ibuf1   0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1  vret1   vctl1   0 varload
lbrk1   vrepl1  vrepls1 1e9
cinj1   vrepls1 inj1    1
vinj1   inj1    0       dc 0 ac 0

* VRET driver loop
vmsrc2  vmtap2  0       0.4495
rmid2   vmtap2  vmid2   60k
xbias2  vmid2 vctl2 vret2 ibuf2 vdd 0 vrets2 vrepl2 vrepl2 arrsteer_bias
vctl2   vctl2   0       0.4495
xibuf2  ibuf2   ibuf2   0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2  vret2   vctl2   0 varload
lbrk2   vret2   vrets2  1e9
cinj2   vrets2  inj2    1
vinj2   inj2    0       dc 0 ac 0

*--------------------------------------------------------------------
* Unit varactor for the C-V centre
*--------------------------------------------------------------------
vcvs    cvs     0       dc 0.4495 ac 0
vcvg    cvg     0       dc 1.0
xcv     cvs cvg cvs 0 sky130_fd_pr__nfet_01v8 L=0.55 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

*--------------------------------------------------------------------
* VRET load: six varactors and two bypass MIMs
*--------------------------------------------------------------------
.subckt varload g rf vss
xv1 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xv2 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xv3 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xv4 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xv5 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xv6 rf g rf vss sky130_fd_pr__nfet_01v8 L=0.55 W=230 nf=46 ad=33.35 as=34.68 pd=243.34 ps=253.09
xc1 g vss sky130_fd_pr__cap_mim_m3_1 W=86 L=86
xc2 g vss sky130_fd_pr__cap_mim_m3_1 W=86 L=86
.ends varload

.nodeset v(xbias.nb)=0.7 v(xbias.pb)=1.0 v(xbias1.nb)=0.7 v(xbias1.pb)=1.0 v(xbias2.nb)=0.7 v(xbias2.pb)=1.0

.control
set num_threads=1
save v(vret) v(vmid) v(vmref) v(vctl) i(vcvs) i(vdd) i(vib) v(vret1) v(vrepl1) v(vrepls1) v(vret2) v(vrets2)
let vdd0 = @vdd[dc]
set vdd0 = "$&vdd0"
let tzero = 273.15
set spanerr = 0
set trackerr = 0

* The span is also checked between the ends, because g(T) bends near its zero.
* Loop gains and transients run at the three ends only.
foreach tc 27 -40 105 0 50 70 85 95
  option temp=$tc
  if $tc < 0
    set tn = "m40c"
  else
    set tn = "{$tc}c"
  end
  set full = 0
  if $tc = 27 | $tc = -40 | $tc = 105
    set full = 1
  end

  * C-V centre of the unit varactor at VSB = VMID and VMID +- 0.1 V, by bisection
  alter @vcvs[acmag] = 1
  foreach vsb 0.3495 0.4495 0.5495
    alter vcvs dc = $vsb
    let vg = $vsb + 1.2
    alter vcvg dc = $&vg
    ac lin 1 1e6 1e6
    let ctop = -imag(i(vcvs))
    set ctop = "$&ctop"
    let vg = $vsb - 0.2
    alter vcvg dc = $&vg
    ac lin 1 1e6 1e6
    let cbot = -imag(i(vcvs))
    set cbot = "$&cbot"
    let cmid = sqrt($ctop * $cbot)
    set cmid = "$&cmid"
    set lo = 0.0
    set hi = 1.0
    repeat 14
      let vt = ($lo + $hi) / 2
      set vt = "$&vt"
      let vg = $vsb + $vt
      alter vcvg dc = $&vg
      ac lin 1 1e6 1e6
      let cc = -imag(i(vcvs))
      if cc < $cmid
        set lo = $vt
      else
        set hi = $vt
      end
    end
    let vc = ($lo + $hi) / 2
    if $vsb = 0.4495
      set centre = "$&vc"
    end
    if $vsb = 0.3495
      set cen_lo = "$&vc"
    end
    if $vsb = 0.5495
      set cen_hi = "$&vc"
    end
  end
  alter @vcvs[acmag] = 0
  alter vcvs dc = 0.4495
  let h = ($cen_hi - $cen_lo) / 0.2
  set h = "$&h"
  echo "cv_centre_{$tn}_v = $centre"
  echo "h_{$tn} = $h"

  * tracking and span at each supply end
  foreach vs 1.8 1.62 1.98
    alter vdd dc = $vs
    set sn = "_1v80"
    if $vs < 1.7
      set sn = "_1v62"
    end
    if $vs > 1.9
      set sn = "_1v98"
    end
    dc vctl 0.1 0.8 0.35
    let d = v(vret) - v(vmid)
    let dmid = d[1]
    let vr0 = v(vret)[0]
    let vr2 = v(vret)[2]
    let vc0 = v(vctl)[0]
    let vc2 = v(vctl)[2]
    let omg = 1 - (vr2 - vr0) / (vc2 - vc0)
    let tk = $tc + tzero
    let omg_err = 100 * ((omg + $h) / ((1 + $h) * tk / 378) - 1)
    let trk = 1000 * (dmid - $centre)
    if $tc = 27
      if $vs = 1.8
        set trim = "$&trk"
      end
    end
    let drift = trk - $trim
    let vmd = v(vmid)[1]
    let vmr = v(vmref)[1]
    let vme = 1000 * (vmd - vmr)
    let vtop = v(vret)[2]
    let hroom = $vs - vtop
    echo "vret_minus_vmid_{$tn}{$sn}_v = $&dmid"
    echo "track_err_{$tn}{$sn}_mv = $&trk"
    echo "track_drift_{$tn}{$sn}_mv = $&drift"
    echo "one_minus_g_{$tn}{$sn} = $&omg"
    echo "one_minus_g_err_{$tn}{$sn}_pct = $&omg_err"
    echo "vmid_{$tn}{$sn}_v = $&vmd"
    echo "vmid_no_replica_{$tn}{$sn}_v = $&vmr"
    echo "vmid_err_{$tn}{$sn}_mv = $&vme"
    echo "vret_headroom_{$tn}{$sn}_v = $&hroom"

    * worst of every temperature and supply
    let aerr = abs(omg_err)
    let prev = $spanerr
    if aerr > prev
      set spanerr = "$&aerr"
    end
    let aerr = abs(drift)
    let prev = $trackerr
    if aerr > prev
      set trackerr = "$&aerr"
    end
  end
  alter vdd dc = $vdd0
  if $full = 0
    destroy all
    continue
  end

  * loop gains, each broken at its sense port
  alter @vinj1[acmag] = 1
  ac dec 20 100 1e9
  let lg = -v(vrepl1) / v(vrepls1)
  meas ac fc1 when vdb(lg)=0 fall=1
  let ph = 180 + 180 / pi * cph(lg)
  meas ac pm1 find ph at=fc1
  set pm1 = "$&pm1"
  alter @vinj1[acmag] = 0
  alter @vinj2[acmag] = 1
  ac dec 20 100 1e9
  let lg = -v(vret2) / v(vrets2)
  meas ac fc2 when vdb(lg)=0 fall=1
  let ph = 180 + 180 / pi * cph(lg)
  meas ac pm2 find ph at=fc2
  alter @vinj2[acmag] = 0
  echo "pm_follower_{$tn}_deg = $pm1"
  echo "pm_vret_{$tn}_deg = $&pm2"

  * settling after full-scale VCTL steps, and supply current
  * The loop breaks are shorted for the transient so that both copies run
  * closed. Left open, they drift and stall the step control.
  alter lbrk1 = 1e-12
  alter lbrk2 = 1e-12
  alter cinj1 = 1e-18
  alter cinj2 = 1e-18
  tran 5n 9u
  alter lbrk1 = 1e9
  alter lbrk2 = 1e9
  alter cinj1 = 1
  alter cinj2 = 1
  let vup = v(vret)[length(v(vret)) - 1]
  meas tran vdn find v(vret) at=4.9u
  meas tran vupf find v(vret) at=8.9u
  let eu = abs(v(vret) - vdn)
  let ed = abs(v(vret) - vupf)
  meas tran tsu when eu=5.5m cross=last from=1u to=4.95u
  meas tran tsd when ed=5.5m cross=last from=5u to=8.95u
  let t_up = (tsu - 1u) * 1e6
  let t_dn = (tsd - 5u) * 1e6
  * The three instances share vdd, so the block figure is a third of the total.
  meas tran idd avg i(vdd) from=4u to=4.9u
  meas tran ib avg i(vib) from=4u to=4.9u
  let iblock = -idd * 1e6 / 3
  let ibf = ib * 1e6
  echo "ibuf_{$tn}_ua = $&ibf"
  echo "idd_block_{$tn}_ua = $&iblock"
  echo "t_settle_up_{$tn}_us = $&t_up"
  echo "t_settle_down_{$tn}_us = $&t_dn"
  destroy all
end
echo "span_err_max_pct = $spanerr"
echo "track_drift_max_mv = $trackerr"
.endc
.end
