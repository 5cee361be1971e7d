arrsteer idd: supply plus reference current at four codes
*--------------------------------------------------------------------
* idd.sp   supply and ladder reference current, worst code
*--------------------------------------------------------------------
* Taken from a transient because a failed operating point would pass
* silently as a transient one. Codes 0, 21, 42, 63 held 2 us each; the
* mean over the last 0.5 us of each is used.

.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include benches/nodesets.inc

Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* 0, 21 (010101), 42 (101010), 63
Vd5 d5s 0 pwl(0 0 4u 0 4.001u {vdd})
Vd4 d4s 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd3 d3s 0 pwl(0 0 4u 0 4.001u {vdd})
Vd2 d2s 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd1 d1s 0 pwl(0 0 4u 0 4.001u {vdd})
Vd0 d0s 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Rd5 d5s D5 1k
Rd4 d4s D4 1k
Rd3 d3s D3 1k
Rd2 d2s D2 1k
Rd1 d1s D1 1k
Rd0 d0s D0 1k

* centring state 4 (CEN 100) through 1 kohm
Vcen2 cen2s 0 {vdd}
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

Rin   RFIN 0 50
Rout  RFOUT 0 50

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer

.control
set num_threads=1
save i(vdd) i(vrefh)
tran 2n 8u 0 10n
let itot = -i(vdd) - i(vrefh)
let worst = 0
let k = 0
while k < 4
  let t1 = 2u*k + 1.5u
  let t2 = 2u*k + 2u
  let win = (time gt t1) * (time lt t2)
  let imean = mean(itot*win)/mean(win)
  if imean > worst
    let worst = imean
  end
  let k = k + 1
end
let iua = worst*1e6
echo "total_ua = $&iua"
.endc
.end
