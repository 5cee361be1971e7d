arrsteer control buffer: DC transfer, loop gain, settling, supply current, offset
*--------------------------------------------------------------------
* buf.sp   control buffer block testbench
*--------------------------------------------------------------------

.param ibias  = 5u
.param vstep0 = 0.10
.param vstep1 = 0.80

*--------------------------------------------------------------------
* VCTL load
*--------------------------------------------------------------------
* Four bias resistors into the RF nodes, which are modelled as MIM
* capacitors at the largest varactor value: 3.5 pF on the port nodes
* (2 pF DC block plus 1.45 pF), 3 pF on the far nodes (2.9 pF).
.subckt vctl_load VCTL VSS
XR1 VCTL F1 VSS sky130_fd_pr__res_high_po W=1 L=122
XR2 VCTL F2 VSS sky130_fd_pr__res_high_po W=1 L=122
XR3 VCTL F3 VSS sky130_fd_pr__res_high_po W=1 L=122
XR4 VCTL F4 VSS sky130_fd_pr__res_high_po W=1 L=122
XC1 F1 VSS sky130_fd_pr__cap_mim_m3_1 W=41.68 L=41.68
XC2 F2 VSS sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XC3 F3 VSS sky130_fd_pr__cap_mim_m3_1 W=41.68 L=41.68
XC4 F4 VSS sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
* VRET driver input gate; Cwire is an estimate
XG  VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Cwire_vctl VCTL VSS 0.3p
.ends vctl_load

*--------------------------------------------------------------------
* Closed loop: DC transfer, settling, current, offset
*--------------------------------------------------------------------
* The DAC output impedance is one ladder unit (40 kohm).
VDD1 vdd1 0 {vdd}
VBS1 vbs1 0 {vdd}
IIB1 vbs1 ib1 {ibias}
VIN  vins 0 pwl(0 {vstep0} 1u {vstep0} 1.001u {vstep1} 4.5u {vstep1} 4.501u {vstep0})
XRDAC vins inp 0 sky130_fd_pr__res_high_po W=1 L=122
Cwire_inp inp 0 50f
XBUF inp out out ib1 vdd1 0 arrsteer_buf
VSNS out outl 0
XL1  outl 0 vctl_load

*--------------------------------------------------------------------
* Loop broken at INN
*--------------------------------------------------------------------
VDD2 vdd2 0 {vdd}
VBS2 vbs2 0 {vdd}
IIB2 vbs2 ib2 {ibias}
VCM  cms 0 0.45
XRCM  cms inp2 0 sky130_fd_pr__res_high_po W=1 L=122
Cwire_inp2 inp2 0 50f
XSTB inp2 inn2 out2 ib2 vdd2 0 arrsteer_buf
XL2  out2 0 vctl_load
LBRK out2 inn2 1G
CBRK inn2 acs 1
VAC  acs 0 dc 0 ac 1

*--------------------------------------------------------------------
* Sink capability
*--------------------------------------------------------------------
* Input driven 0.7 V low with OUT held at 0.8 V: the current into VOH is
* what the output stage sinks at the start of a full-scale fall.
VDD3 vdd3 0 {vdd}
VBS3 vbs3 0 {vdd}
IIB3 vbs3 ib3 {ibias}
VIL  inp3 0 0.10
VOH  out3 0 0.80
XSNK inp3 out3 out3 ib3 vdd3 0 arrsteer_buf

.save v(inp) v(out) v(vins) i(VDD1) i(VSNS) i(VOH) v(out2) v(inn2)
+ v(xl1.f1) v(xl1.f2) v(xl1.f3) v(xl1.f4)

.control
set num_threads=1

* Scalars kept across analyses are made here, in the const plot.
let cmrerr = 0
let isink  = 0
let vout80 = 0
let vout10 = 0
let off45  = 0
let pmmin  = 1000
let ugmin  = 1000
let acok   = 0

*--------------------------------------------------------------------
* DC transfer
*--------------------------------------------------------------------
dc VIN 0.05 0.85 5m
let const.isink = -i(VOH)[0] * 1e6
let err = (v(out) - v(vins)) * 1000
meas dc vout80 find v(out) when v(vins)=0.8
meas dc vout10 find v(out) when v(vins)=0.1
meas dc off45  find err    when v(vins)=0.45
let band = (v(vins) ge 0.0999) * (v(vins) le 0.8001)
let const.cmrerr = vecmax(abs(err) * band)
let const.vout80 = vout80
let const.vout10 = vout10
let const.off45 = off45

*--------------------------------------------------------------------
* Loop gain at three input levels
*--------------------------------------------------------------------
foreach vcm 0.10 0.45 0.80
  alter VCM dc = $vcm
  ac dec 40 1k 1G
  let tl = -v(out2) / v(inn2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let ugf = 0
  let pmv = -1000
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  let pmv = 180 + phu
  if ugf > 0
    let const.acok = const.acok + 1
    let ugmhz = ugf / 1e6
    echo "loop at $vcm V: ugbw $&ugmhz MHz, pm $&pmv deg"
    if pmv < const.pmmin
      let const.pmmin = pmv
    end
    if ugmhz < const.ugmin
      let const.ugmin = ugmhz
    end
  end
end

*--------------------------------------------------------------------
* Full-scale steps into the load
*--------------------------------------------------------------------
tran 2n 8u
let trise = 0
let tfall = 0
let nset = 0
let k = 1
while k <= 4
  if k = 1
    let vf = v(xl1.f1)
  end
  if k = 2
    let vf = v(xl1.f2)
  end
  if k = 3
    let vf = v(xl1.f3)
  end
  if k = 4
    let vf = v(xl1.f4)
  end
  let fin1 = -1
  let fin2 = -1
  let x1 = -1
  let x2 = -1
  meas tran fin1 find vf at=4.45u
  meas tran fin2 find vf at=7.95u
  let e1 = abs(vf - fin1)
  let e2 = abs(vf - fin2)
  meas tran x1 when e1=5.5m fall=last from=1u to=4.45u
  meas tran x2 when e2=5.5m fall=last from=4.5u to=7.95u
  if fin1 > 0 and x1 > 0
    let nset = nset + 1
    if x1 - 1u > trise
      let trise = x1 - 1u
    end
  end
  if fin2 > 0 and x2 > 0
    let nset = nset + 1
    if x2 - 4.5u > tfall
      let tfall = x2 - 4.5u
    end
  end
  let k = k + 1
end

* Load current drawn back through the output stage on the falling
* step, on top of its own 90 uA source
let isinkpk = vecmax(-i(VSNS)) * 1e6
meas tran idd_lo avg i(VDD1) from=0.5u to=0.95u
meas tran idd_hi avg i(VDD1) from=4.0u to=4.45u

*--------------------------------------------------------------------
* Figures
*--------------------------------------------------------------------
echo "vout_at_0p80_v = $&const.vout80"
echo "vout_at_0p10_v = $&const.vout10"
echo "cmr_err_max_mv = $&const.cmrerr"
echo "offset_mv = $&const.off45"
if const.acok = 3
  echo "pm_deg = $&const.pmmin"
  echo "ugbw_mhz = $&const.ugmin"
else
  echo "ERROR: loop gain crossed 0 dB in $&const.acok of 3 runs"
end
if nset = 8
  let tr = trise * 1e6
  let tf = tfall * 1e6
  let ts = tr
  if tf > tr
    let ts = tf
  end
  echo "t_settle_rise_us = $&tr"
  echo "t_settle_fall_us = $&tf"
  echo "t_settle_us = $&ts"
else
  echo "ERROR: settling measured on $&nset of 8 node edges"
end
echo "iload_fall_peak_ua = $&isinkpk"
echo "isink_ua = $&const.isink"
let iddua = -1e6 * idd_lo
if -idd_hi > -idd_lo
  let iddua = -1e6 * idd_hi
end
echo "idd_ua = $&iddua"
.endc
.end
