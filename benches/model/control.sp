arrsteer model: DC transfer of the control path at every code and condition
*--------------------------------------------------------------------
* control.sp   DAC, buffer and VRET driver DC transfer
*--------------------------------------------------------------------
* The three control blocks are wired as in the top cell. Their inputs
* to the RF loads (VCTL into the bias resistors, VRET into the gates)
* carry no DC current, so the loads are left out.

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

*==== every code at the nine conditions ================================
foreach vcond 1.62 1.8 1.98
 foreach tcond -40 27 105
  option temp=$tcond
  alter vdd dc = $vcond
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
.endc
.end
