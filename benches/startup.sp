* arrsteer bias block start-up from 0 V with a 1 us supply ramp
*--------------------------------------------------------------------
* startup.sp   bias block start-up from a supply ramp
*--------------------------------------------------------------------

vdd     vdd     0       pwl(0 0 1u {vdd})
vmsrc   vmtap   0       pwl(0 0 1u 0.4495)
rmid    vmtap   vmid    60k
vctl    vcsrc   0       pwl(0 0 1u 0.1)
rctl    vcsrc   vctl    1k
xbias   vmid vctl vret ibuf vdd 0 vret vrepl vrepl arrsteer_bias
vib     ibuf    ibufd   0
xibuf   ibufd   ibufd   0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload   vret    vctl    0 varload

* VRET load: six varactors and two bypass MIMs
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

.control
set num_threads=1
save i(vib) v(vret) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmk.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmd5.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmg11.msky130_fd_pr__nfet_01v8[id]
* Gear integration: with the trapezoidal rule the buffer bias current rang
* by 2 % from step to step at ss_cold, which read as no start-up at all.
option method=gear
tran 10n 40u uic

* last exit from a 2 % band of each final current
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let irep = @m.xbias.xmk.msky130_fd_pr__nfet_01v8[id]
let idrv = @m.xbias.xmd5.msky130_fd_pr__nfet_01v8[id]
let igc  = @m.xbias.xmg11.msky130_fd_pr__nfet_01v8[id]
let ibf  = i(vib)
let last = length(time) - 1
let out = abs(iref / iref[last] - 1) gt 0.02
let out = out + (abs(irep / irep[last] - 1) gt 0.02)
let out = out + (abs(idrv / idrv[last] - 1) gt 0.02)
let out = out + (abs(ibf / ibf[last] - 1) gt 0.02)
let texit = vecmax(time * (out gt 0))
let tst = (texit - 1u) * 1e6
if tst < 0
  let tst = 0
end
let fin_ref = iref[last] * 1e6
let fin_ibuf = ibf[last] * 1e6
let fin_rep = irep[last] * 1e6
let fin_drv = idrv[last] * 1e6
let fin_vret = v(vret)[last]
echo "iref_final_ua = $&fin_ref"
echo "ibuf_final_ua = $&fin_ibuf"
echo "ireplica_final_ua = $&fin_rep"
echo "idriver_final_ua = $&fin_drv"
echo "vret_final_v = $&fin_vret"
echo "t_start_us = $&tst"
.endc
.end
