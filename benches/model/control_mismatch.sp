arrsteer model: control path of one mismatch sample
*--------------------------------------------------------------------
* control_mismatch.sp   DAC, buffer and VRET driver, one sample
*--------------------------------------------------------------------
* Run once per seed with the kit's mismatch on. Code 0, the six single
* bits and full scale give the DAC's bit weights and the buffer and
* VRET driver's transfer at 27 C, 1.8 V and the four ends. One copy a
* run, because twenty copies in one deck took 7 s an operating point.

.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice

* supplies and references through their source impedance
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* code inputs through 1 kohm
Vd5   d5s   0 0
Vd4   d4s   0 0
Vd3   d3s   0 0
Vd2   d2s   0 0
Vd1   d1s   0 0
Vd0   d0s   0 0
Rd5   d5s   D5   1k
Rd4   d4s   D4   1k
Rd3   d3s   D3   1k
Rd2   d2s   D2   1k
Rd1   d1s   D1   1k
Rd0   d0s   D0   1k

Xdac  D5 D4 D3 D2 D1 D0 VREFH VREFL VDAC VMID vdd 0 arrsteer_dac
Xbuf  VDAC VCTL VCTL IB vdd 0 arrsteer_buf
Xbias VMID VCTL VRET IB vdd 0 VRET VREPL VREPL arrsteer_bias

.nodeset v(vret) = 0.90 v(vctl) = 0.10 v(vdac) = 0.10 v(vmid) = 0.45 v(ib) = 0.69

.control
set num_threads=1

*==== 27 C, 1.8 V and the four ends ===================================
foreach vcond 1.8 1.62 1.98
 foreach tcond 27 -40 105
  let nominal = ($vcond eq 1.8) + ($tcond eq 27)
  if nominal ne 1
  option temp=$tcond
  alter vdd dc = $vcond
  foreach code 0 1 2 4 8 16 32 63
    let b5 = $vcond*(floor($code/32) % 2)
    let b4 = $vcond*(floor($code/16) % 2)
    let b3 = $vcond*(floor($code/8) % 2)
    let b2 = $vcond*(floor($code/4) % 2)
    let b1 = $vcond*(floor($code/2) % 2)
    let b0 = $vcond*($code % 2)
    alter vd5 dc = $&b5
    alter vd4 dc = $&b4
    alter vd3 dc = $&b3
    alter vd2 dc = $&b2
    alter vd1 dc = $&b1
    alter vd0 dc = $&b0
    op
    let vdac = v(vdac)
    let vctl = v(vctl)
    let vret = v(vret)
    let vmid = v(vmid)
    echo "control $tcond $vcond $code $&vdac $&vctl $&vret $&vmid"
    destroy all
  end
  end
 end
end
.endc
.end
