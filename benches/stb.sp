arrsteer stb: phase margin of every feedback loop with its real load
*--------------------------------------------------------------------
* stb.sp   loop gain of buffer, VRET driver and VMID follower
*--------------------------------------------------------------------
* Three copies of the control chain at code 31, each with one loop
* opened at its sense port by a 1 GH choke (DC closed) and driven
* there through 1 F. With the sense node forced to 1, the loop gain
* is -v(output). Every loop is negative feedback, 180 deg at low
* frequency, so the phase margin is 180 deg less the phase lost from
* 1 Hz to the unity crossing.

.include cells/arrsteer_hybrid.spice
.include benches/nodesets_stb.inc

Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* code 31 through 1 kohm
Vd5 d5s 0 0
Vd4 d4s 0 {vdd}
Vd3 d3s 0 {vdd}
Vd2 d2s 0 {vdd}
Vd1 d1s 0 {vdd}
Vd0 d0s 0 {vdd}
Rd5 d5s d5 1k
Rd4 d4s d4 1k
Rd3 d3s d3 1k
Rd2 d2s d2 1k
Rd1 d1s d1 1k
Rd0 d0s d0 1k

* centring state 4 (CEN 100) through 1 kohm
Vcen2 cen2s 0 {vdd}
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

*==== buffer loop, opened at INN ========================================
Xdac_buf  d5 d4 d3 d2 d1 d0 VREFH VREFL vdac_buf vmid_buf vdd 0 arrsteer_dac
Xbuf_buf  vdac_buf inn_buf vctl_buf ib_buf vdd 0 arrsteer_buf
Xbias_buf vmid_buf vctl_buf vret_buf ib_buf vdd 0 vret_buf vrepl_buf vrepl_buf arrsteer_bias
Xhyb_buf  rfin_buf p2_buf p3_buf rfout_buf cen2 cen1 cen0 vdd 0 arrsteer_hybrid
Xld_buf   p2_buf a1_buf a2_buf p3_buf b1_buf b2_buf a1v_buf a2v_buf b1v_buf b2v_buf vctl_buf vret_buf 0 arrsteer_loads
Xseca_buf a1_buf a2_buf arrsteer_coil lval=5.01n
Xsecb_buf b1_buf b2_buf arrsteer_coil lval=5.01n
Rea1_buf  a1_buf a1v_buf 1.95 tc1=5.0e-3 tc2=8.3e-6
Rea2_buf  a2_buf a2v_buf 0.975 tc1=5.0e-3 tc2=8.3e-6
Reb1_buf  b1_buf b1v_buf 1.95 tc1=5.0e-3 tc2=8.3e-6
Reb2_buf  b2_buf b2v_buf 0.975 tc1=5.0e-3 tc2=8.3e-6
Rin_buf   rfin_buf 0 50
Rout_buf  rfout_buf 0 50
Cwv_buf   vctl_buf 0 300f
Cwr_buf   vret_buf 0 200f
Lbrk_buf  vctl_buf inn_buf 1g
Cbrk_buf  inn_buf inj_buf 1
Vinj_buf  inj_buf 0 dc 0 ac 1

*==== VRET driver loop, opened at VRETS ================================
Xdac_vret  d5 d4 d3 d2 d1 d0 VREFH VREFL vdac_vret vmid_vret vdd 0 arrsteer_dac
Xbuf_vret  vdac_vret vctl_vret vctl_vret ib_vret vdd 0 arrsteer_buf
Xbias_vret vmid_vret vctl_vret vret_vret ib_vret vdd 0 vrets_vret vrepl_vret vrepl_vret arrsteer_bias
Xhyb_vret  rfin_vret p2_vret p3_vret rfout_vret cen2 cen1 cen0 vdd 0 arrsteer_hybrid
Xld_vret   p2_vret a1_vret a2_vret p3_vret b1_vret b2_vret a1v_vret a2v_vret b1v_vret b2v_vret vctl_vret vret_vret 0 arrsteer_loads
Xseca_vret a1_vret a2_vret arrsteer_coil lval=5.01n
Xsecb_vret b1_vret b2_vret arrsteer_coil lval=5.01n
Rea1_vret  a1_vret a1v_vret 1.95 tc1=5.0e-3 tc2=8.3e-6
Rea2_vret  a2_vret a2v_vret 0.975 tc1=5.0e-3 tc2=8.3e-6
Reb1_vret  b1_vret b1v_vret 1.95 tc1=5.0e-3 tc2=8.3e-6
Reb2_vret  b2_vret b2v_vret 0.975 tc1=5.0e-3 tc2=8.3e-6
Rin_vret   rfin_vret 0 50
Rout_vret  rfout_vret 0 50
Cwv_vret   vctl_vret 0 300f
Cwr_vret   vret_vret 0 200f
Lbrk_vret vret_vret vrets_vret 1g
Cbrk_vret vrets_vret inj_vret 1
Vinj_vret inj_vret 0 dc 0 ac 1

*==== VMID follower loop, opened at VREPLS =============================
Xdac_fol  d5 d4 d3 d2 d1 d0 VREFH VREFL vdac_fol vmid_fol vdd 0 arrsteer_dac
Xbuf_fol  vdac_fol vctl_fol vctl_fol ib_fol vdd 0 arrsteer_buf
Xbias_fol vmid_fol vctl_fol vret_fol ib_fol vdd 0 vret_fol vrepl_fol vrepls_fol arrsteer_bias
Xhyb_fol  rfin_fol p2_fol p3_fol rfout_fol cen2 cen1 cen0 vdd 0 arrsteer_hybrid
Xld_fol   p2_fol a1_fol a2_fol p3_fol b1_fol b2_fol a1v_fol a2v_fol b1v_fol b2v_fol vctl_fol vret_fol 0 arrsteer_loads
Xseca_fol a1_fol a2_fol arrsteer_coil lval=5.01n
Xsecb_fol b1_fol b2_fol arrsteer_coil lval=5.01n
Rea1_fol  a1_fol a1v_fol 1.95 tc1=5.0e-3 tc2=8.3e-6
Rea2_fol  a2_fol a2v_fol 0.975 tc1=5.0e-3 tc2=8.3e-6
Reb1_fol  b1_fol b1v_fol 1.95 tc1=5.0e-3 tc2=8.3e-6
Reb2_fol  b2_fol b2v_fol 0.975 tc1=5.0e-3 tc2=8.3e-6
Rin_fol   rfin_fol 0 50
Rout_fol  rfout_fol 0 50
Cwv_fol   vctl_fol 0 300f
Cwr_fol   vret_fol 0 200f
Lbrk_fol  vrepl_fol vrepls_fol 1g
Cbrk_fol  vrepls_fol inj_fol 1
Vinj_fol  inj_fol 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1 1g
let worst = 1000
let found = 0
foreach loop vctl_buf vret_vret vrepl_fol
  let out = v($loop)
  let gdb = db(out)
  let lag = (cph(out) - cph(out)[0])*180/pi
  if gdb[0] < 0 | vecmin(gdb) > 0
    echo "stb: $loop loop gain never crosses 0 dB"
    quit 1
  end

  * last point above 0 dB, 40 points a decade
  let above = gdb gt 0
  let pm = 180 + vecmin(lag*above)
  echo "pm_{$loop}_deg = $&pm"
  if pm < worst
    let worst = pm
  end
  let found = found + 1
end
if found < 3
  quit 1
end
echo "pm_min_deg = $&worst"
.endc
.end
