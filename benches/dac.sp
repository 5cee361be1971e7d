arrsteer control DAC: linearity, ladder current, VMID and switch on-resistance
*--------------------------------------------------------------------
* dac.sp   control DAC linearity and ladder current
*--------------------------------------------------------------------

.param tcode = 200n

*--------------------------------------------------------------------
* Supplies and references
*--------------------------------------------------------------------
VDD  vdd  0 {vdd}
VRH  vrhs 0 {vrefh}
RRH  vrhs vrefh 100
VRL  vrls 0 {vrefl}
RRL  vrls vrefl 100

*--------------------------------------------------------------------
* Code count, one code every tcode
*--------------------------------------------------------------------
VD0 d0s 0 pulse(0 {vdd} {1*tcode}  1n 1n {1*tcode-1n}  {2*tcode})
VD1 d1s 0 pulse(0 {vdd} {2*tcode}  1n 1n {2*tcode-1n}  {4*tcode})
VD2 d2s 0 pulse(0 {vdd} {4*tcode}  1n 1n {4*tcode-1n}  {8*tcode})
VD3 d3s 0 pulse(0 {vdd} {8*tcode}  1n 1n {8*tcode-1n}  {16*tcode})
VD4 d4s 0 pulse(0 {vdd} {16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
VD5 d5s 0 pulse(0 {vdd} {32*tcode} 1n 1n {32*tcode-1n} {64*tcode})
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RD5 d5s d5 1k

*--------------------------------------------------------------------
* DAC and its loads
*--------------------------------------------------------------------
XDAC d5 d4 d3 d2 d1 d0 vrefh vrefl vout vmid vdd 0 arrsteer_dac

* Gate-like loads: a pfet_01v8_lvt gate of the buffer pair's size on
* VOUT and a small nfet gate on VMID. Cwire values are estimates.
XLOAD  vdd vout vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Cwire_vout vout 0 50f
XLMID  0 vmid 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_vmid vmid 0 20f

* Unit resistor copy, to express the switch on-resistance in ohms
VRU ru 0 1
XRU ru 0 0 sky130_fd_pr__res_high_po W=1 L=122

.option reltol=1e-5 vntol=1n abstol=1p
.save v(vout) v(vmid) v(vrefh) v(vrefl) i(VRH) i(VRU)
+ v(xdac.xb0.leg) v(xdac.xb0.mid) v(xdac.xb5.leg) v(xdac.xb5.mid)

.control
set num_threads=1
tran 1n 12.8u

*--------------------------------------------------------------------
* Sample every code at the end of its plateau
*--------------------------------------------------------------------
* Resample on the 1 ns grid and index it, so no meas result is printed
* next to the figures.
linearize v(vout) v(vmid) v(vrefh) v(vrefl) i(VRH) v(xdac.xb0.leg) v(xdac.xb0.mid) v(xdac.xb5.leg) v(xdac.xb5.mid) i(VRU)
let runit = 1 / abs(i(VRU)[0])
let npts = length(time)
let vcode = vector(64)
let icode = vector(64)
let k = 0
while k < 64
  let n = 200 * k + 190
  let vcode[k] = v(vout)[n]
  let icode[k] = -i(VRH)[n]
  let k = k + 1
end

*--------------------------------------------------------------------
* Endpoint INL and DNL
*--------------------------------------------------------------------
let lsb = (vcode[63] - vcode[0]) / 63
let inlmax = 0
let dnlmax = 0
let k = 0
while k < 64
  let inl = abs(vcode[k] - vcode[0] - k * lsb) / lsb
  if inl > inlmax
    let inlmax = inl
  end
  if k > 0
    let dnl = abs((vcode[k] - vcode[k-1]) / lsb - 1)
    if dnl > dnlmax
      let dnlmax = dnl
    end
  end
  let k = k + 1
end

*--------------------------------------------------------------------
* Switch on-resistance, MSB and LSB legs
*--------------------------------------------------------------------
* Leg current from the drop across one unit of the 2R leg. Code 63
* loads the VREFH switches; codes 31 and 32 load the MSB and LSB
* VREFL switches (code 0 carries no current).
let nh = 200 * 63 + 190
let nl = 200 * 31 + 190
let nm = 200 * 32 + 190
let ron5h = runit * (v(vrefh)[nh] - v(xdac.xb5.leg)[nh]) / (v(xdac.xb5.leg)[nh] - v(xdac.xb5.mid)[nh])
let ron0h = runit * (v(vrefh)[nh] - v(xdac.xb0.leg)[nh]) / (v(xdac.xb0.leg)[nh] - v(xdac.xb0.mid)[nh])
let ron5l = runit * (v(xdac.xb5.leg)[nl] - v(vrefl)[nl]) / (v(xdac.xb5.mid)[nl] - v(xdac.xb5.leg)[nl])
let ron0l = runit * (v(xdac.xb0.leg)[nm] - v(vrefl)[nm]) / (v(xdac.xb0.mid)[nm] - v(xdac.xb0.leg)[nm])
let ronh = abs(ron5h)
if abs(ron0h) > ronh
  let ronh = abs(ron0h)
end
let ronl = abs(ron5l)
if abs(ron0l) > ronl
  let ronl = abs(ron0l)
end

*--------------------------------------------------------------------
* Figures
*--------------------------------------------------------------------
if npts > 12800
  echo "inl_max_lsb = $&inlmax"
  echo "dnl_max_lsb = $&dnlmax"
  let iladder = vecmax(icode) * 1e6
  echo "ladder_ua_max = $&iladder"
  let v0 = vcode[0]
  let v63 = vcode[63]
  echo "vout_code0_v = $&v0"
  echo "vout_code63_v = $&v63"
  let lsbmv = lsb * 1000
  echo "lsb_mv = $&lsbmv"
  let vm = v(vmid)[nh]
  echo "vmid_v = $&vm"
  echo "ron_vrefh_max_ohm = $&ronh"
  echo "ron_vrefl_max_ohm = $&ronl"
  let ronmax = ronh
  if ronl > ronh
    let ronmax = ronl
  end
  echo "ron_max_ohm = $&ronmax"
  let ronr = ronmax / runit * 200
  echo "ron_over_r200 = $&ronr"
else
  echo "ERROR: transient did not reach 12.8 us"
end
.endc
.end
