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

* code inputs through 1 kohm at the supply, which a sweep of VDD carries along;
* the bits are parameters so that the driver guess follows them
.param vlogic = {vdd} b5 = 0 b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
Ed5   d5s    0 vdd 0 {b5}
Ed4   d4s    0 vdd 0 {b4}
Ed3   d3s    0 vdd 0 {b3}
Ed2   d2s    0 vdd 0 {b2}
Ed1   d1s    0 vdd 0 {b1}
Ed0   d0s    0 vdd 0 {b0}
Rd5   d5s   D5   1k
Rd4   d4s   D4   1k
Rd3   d3s   D3   1k
Rd2   d2s   D2   1k
Rd1   d1s   D1   1k
Rd0   d0s   D0   1k

Xdac  D5 D4 D3 D2 D1 D0 VREFH VREFL VDAC VMID vdd 0 arrsteer_dac
Xbuf  VDAC VCTL VCTL IB vdd 0 arrsteer_buf
Xbias VMID VCTL VRET IB vdd 0 VRET VREPL VREPL arrsteer_bias

* First guess at the point's temperature, from tt and code 31. Only the loops'
* outputs, the beta multiplier (PB, from the supply), the g(T) pair's drains
* (CA, CB), the VRET driver's load gates (DD, DG, from the supply) and each
* bit's driver and switch leg at its code are guessed. A
* guess of every node fails at the other codes, and without the bits' guess
* the -40 C points at ff fail dynamic gmin stepping. Some points at ff and in
* the mismatch samples still fall back.
* reltol 1e-5, because at 1e-3 VRET lands up to 0.6 mV apart from two
* guesses that both converge, which moved the model's figures
.option reltol=1e-5
.param tguess = 27
.param gret = {tguess < 0 ? 1.029 : (tguess < 60 ? 0.962 : 0.887)}
.param gib  = {tguess < 0 ? 0.712 : (tguess < 60 ? 0.691 : 0.674)}
.param gpb  = {tguess < 0 ? 1.191 : (tguess < 60 ? 1.106 : 1.008)}
.param gca  = {tguess < 0 ? 0.148 : (tguess < 60 ? 0.202 : 0.365)}
.param gcb  = {tguess < 0 ? 0.142 : (tguess < 60 ? 0.200 : 0.366)}
.param gdd  = {tguess < 0 ? 0.678 : (tguess < 60 ? 0.584 : 0.477)}
.param gdg  = {tguess < 0 ? 0.828 : (tguess < 60 ? 0.775 : 0.716)}
.nodeset v(vret) = {gret} v(vctl) = 0.444 v(vdac) = 0.444 v(vmid) = 0.449 v(ib) = {gib}
.nodeset v(xbias.pb) = {vlogic-gpb} v(xbias.ca) = {gca} v(xbias.cb) = {gcb}
.nodeset v(xbias.dd) = {vlogic-gdd} v(xbias.dg) = {vlogic-gdg}
.nodeset v(xdac.xb5.dn) = {vlogic*(1-b5)} v(xdac.xb5.dp) = {vlogic*b5} v(xdac.xb5.leg) = {vrefl+(vrefh-vrefl)*b5}
.nodeset v(xdac.xb4.dn) = {vlogic*(1-b4)} v(xdac.xb4.dp) = {vlogic*b4} v(xdac.xb4.leg) = {vrefl+(vrefh-vrefl)*b4}
.nodeset v(xdac.xb3.dn) = {vlogic*(1-b3)} v(xdac.xb3.dp) = {vlogic*b3} v(xdac.xb3.leg) = {vrefl+(vrefh-vrefl)*b3}
.nodeset v(xdac.xb2.dn) = {vlogic*(1-b2)} v(xdac.xb2.dp) = {vlogic*b2} v(xdac.xb2.leg) = {vrefl+(vrefh-vrefl)*b2}
.nodeset v(xdac.xb1.dn) = {vlogic*(1-b1)} v(xdac.xb1.dp) = {vlogic*b1} v(xdac.xb1.leg) = {vrefl+(vrefh-vrefl)*b1}
.nodeset v(xdac.xb0.dn) = {vlogic*(1-b0)} v(xdac.xb0.dp) = {vlogic*b0} v(xdac.xb0.leg) = {vrefl+(vrefh-vrefl)*b0}

.control
set num_threads=1

*==== every code at the nine conditions ================================
foreach vcond 1.62 1.8 1.98
 foreach tcond -40 27 105
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    * reset takes the new guess and drops temp and the supply, so set them again
    set start = $vcond
    if $tcond = -40 & $vcond = 1.62
      set start = 1.8
    end
    alterparam vlogic = $start
    alterparam tguess = $tcond
    let b5 = floor($code/32) % 2
    let b4 = floor($code/16) % 2
    let b3 = floor($code/8) % 2
    let b2 = floor($code/4) % 2
    let b1 = floor($code/2) % 2
    let b0 = $code % 2
    alterparam b5 = $&b5
    alterparam b4 = $&b4
    alterparam b3 = $&b3
    alterparam b2 = $&b2
    alterparam b1 = $&b1
    alterparam b0 = $&b0
    reset
    option temp=$tcond
    alter vdd dc = $start
    * -40 C, 1.62 V is reached from 1.8 V in three supply steps: a direct op from
    * the guess fell back to true gmin stepping in some mismatch samples
    if $start = $vcond
      op
      let vdac = v(vdac)
      let vctl = v(vctl)
      let vret = v(vret)
      let vmid = v(vmid)
    else
      dc vdd $start $vcond -0.06
      let vdac = v(vdac)[3]
      let vctl = v(vctl)[3]
      let vret = v(vret)[3]
      let vmid = v(vmid)[3]
    end
    echo "control $tcond $vcond $code $&vdac $&vctl $&vret $&vmid"
    destroy all
  end
 end
end
.endc
.end
