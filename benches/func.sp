arrsteer func: whole chain steering a 2.45 GHz carrier over nine codes in both bit states
*--------------------------------------------------------------------
* func.sp   carrier phase over code plateaus, one transient
*--------------------------------------------------------------------
* Codes 0, 8, 16 .. 56, 63, each held 1.67 us. Both bit states share one
* settling of the code: a carrier window with F180 = 0 at 1.486 us, F180
* rising at 1.496 us and a window with F180 = 1 at 1.656 us. The switch
* gates settle to 1 mV in 100 ns through their 20 kohm resistors. The
* post script reads 5 periods of RFOUT against the open-circuit source
* at the end of each window.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include cells/arrsteer_bit180.spice
.include cells/arrsteer360.spice
.include benches/trim_codes.inc
.include benches/nodesets_chain.inc

* supplies and references
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

* code and bit inputs, 1 ns edges through 1 kohm; the DC sources in
* series are the tester's steps and are 0 V in the transient
Vpat5 d5p 0 pwl(0.0000u 0 6.6800u 0 6.6810u {vdd})
Vpat4 d4p 0 pwl(0.0000u 0 3.3400u 0 3.3410u {vdd} 6.6800u {vdd} 6.6810u 0 10.0200u 0 10.0210u {vdd})
Vpat3 d3p 0 pwl(0.0000u 0 1.6700u 0 1.6710u {vdd} 3.3400u {vdd} 3.3410u 0 5.0100u 0 5.0110u {vdd} 6.6800u {vdd} 6.6810u 0 8.3500u 0 8.3510u {vdd} 10.0200u {vdd} 10.0210u 0 11.6900u 0 11.6910u {vdd})
Vpat2 d2p 0 pwl(0.0000u 0 13.3600u 0 13.3610u {vdd})
Vpat1 d1p 0 pwl(0.0000u 0 13.3600u 0 13.3610u {vdd})
Vpat0 d0p 0 pwl(0.0000u 0 13.3600u 0 13.3610u {vdd})
Vpat180 f180p 0 pwl(0.0000u 0 1.4960u 0 1.4970u {vdd} 1.6700u {vdd} 1.6710u 0 3.1660u 0 3.1670u {vdd} 3.3400u {vdd} 3.3410u 0 4.8360u 0 4.8370u {vdd} 5.0100u {vdd} 5.0110u 0 6.5060u 0 6.5070u {vdd} 6.6800u {vdd} 6.6810u 0 8.1760u 0 8.1770u {vdd} 8.3500u {vdd} 8.3510u 0 9.8460u 0 9.8470u {vdd} 10.0200u {vdd} 10.0210u 0 11.5160u 0 11.5170u {vdd} 11.6900u {vdd} 11.6910u 0 13.1860u 0 13.1870u {vdd} 13.3600u {vdd} 13.3610u 0 14.8560u 0 14.8570u {vdd})
Vd5   d5s   d5p   0
Vd4   d4s   d4p   0
Vd3   d3s   d3p   0
Vd2   d2s   d2p   0
Vd1   d1s   d1p   0
Vd0   d0s   d0p   0
Vf180 f180s f180p 0
Rd5   d5s   D5    1k
Rd4   d4s   D4    1k
Rd3   d3s   D3    1k
Rd2   d2s   D2    1k
Rd1   d1s   D1    1k
Rd0   d0s   D0    1k
Rf180 f180s F180  1k

* centring state set by the tester's measurement, through 1 kohm
Vcen2 cen2s 0 0
Vcen1 cen1s 0 0
Vcen0 cen0s 0 0
Rcen2 cen2s CEN2 1k
Rcen1 cen1s CEN1 1k
Rcen0 cen0s CEN0 1k

* gated carrier, 0.05 V open circuit behind 50 ohm (-22 dBm available).
* At 0.2 V (-10 dBm) the varactors' own swing compresses the steering by
* 4 to 7 deg, which the small-signal sp bench cannot show.
Vgate gate 0 pwl(0.0000u 0 1.4860u 0 1.4870u 1 1.4936u 1 1.4946u 0 1.6560u 0 1.6570u 1 1.6636u 1 1.6646u 0 3.1560u 0 3.1570u 1 3.1636u 1 3.1646u 0 3.3260u 0 3.3270u 1 3.3336u 1 3.3346u 0 4.8260u 0 4.8270u 1 4.8336u 1 4.8346u 0 4.9960u 0 4.9970u 1 5.0036u 1 5.0046u 0 6.4960u 0 6.4970u 1 6.5036u 1 6.5046u 0 6.6660u 0 6.6670u 1 6.6736u 1 6.6746u 0 8.1660u 0 8.1670u 1 8.1736u 1 8.1746u 0 8.3360u 0 8.3370u 1 8.3436u 1 8.3446u 0 9.8360u 0 9.8370u 1 9.8436u 1 9.8446u 0 10.0060u 0 10.0070u 1 10.0136u 1 10.0146u 0 11.5060u 0 11.5070u 1 11.5136u 1 11.5146u 0 11.6760u 0 11.6770u 1 11.6836u 1 11.6846u 0 13.1760u 0 13.1770u 1 13.1836u 1 13.1846u 0 13.3460u 0 13.3470u 1 13.3536u 1 13.3546u 0 14.8460u 0 14.8470u 1 14.8536u 1 14.8546u 0 15.0160u 0 15.0170u 1 15.0236u 1 15.0246u 0)
Bcar   ref 0 V = 0.05*v(gate)*sin(2*3.14159265358979*2.45e9*time)

* 50 ohm ports, as resistors in the transient and as ports for the
* tester's measurement
Vp1    RFIN ref   dc 0 ac 1 portnum 1 z0 50
Vp2    RFOUT 0    dc 0 ac 1 portnum 2 z0 50

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 F180 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer360

.include benches/tester.inc

* A 10 ns largest step lets the settling between windows take long
* steps; inside a window the truncation error sets the step.
.tran 1n 15.0300u 0 10n

.control
set num_threads=1
save v(ref) v(rfout)

*==== tolerances per window =============================================
* Each window is stepped at reltol=1e-4 from its gate edge, at trtol=1,
* reltol=3e-5 from 4.0 to 7.6 ns after it, where the phase is read, and
* at the default tolerances between windows. The trapezoidal steps shift
* the carrier phase as the square of the step: 4 deg at reltol=1e-4 (27
* steps a period), under 0.4 deg at 3e-5 (100 steps).
* The deck's own .tran is started with run, because a run started by the
* tran command keeps the options it started with and ignores any given
* while it is paused.
set edges = ( 1.4860u 1.4900u 1.4936u 1.6560u 1.6600u 1.6636u 3.1560u 3.1600u 3.1636u 3.3260u 3.3300u 3.3336u 4.8260u 4.8300u 4.8336u 4.9960u 5.0000u 5.0036u 6.4960u 6.5000u 6.5036u 6.6660u 6.6700u 6.6736u 8.1660u 8.1700u 8.1736u 8.3360u 8.3400u 8.3436u 9.8360u 9.8400u 9.8436u 10.0060u 10.0100u 10.0136u 11.5060u 11.5100u 11.5136u 11.6760u 11.6800u 11.6836u 13.1760u 13.1800u 13.1836u 13.3460u 13.3500u 13.3536u 14.8460u 14.8500u 14.8536u 15.0160u 15.0200u 15.0236u )
option trtol=7 reltol=1e-3
set level = 0
set started = 0
foreach edge $edges
  stop when time > $edge
  if $started
    resume
  else
    run
    set started = 1
  end
  delete all
  if $level = 0
    option trtol=7 reltol=1e-4
    set level = 1
  else
    if $level = 1
      option trtol=1 reltol=3e-5
      set level = 2
    else
      option trtol=7 reltol=1e-3
      set level = 0
    end
  end
end
resume

set wr_singlescale
wrdata func.dat v(ref) v(rfout)
.endc
.end
