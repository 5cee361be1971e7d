arrsteer func: whole chain steered by the trim-table register over nine codes in both bit states
*--------------------------------------------------------------------
* func.sp   carrier phase over code plateaus, register-driven
*--------------------------------------------------------------------
* The register's table is written first, with the carrier off. Codes
* 0, 8, 16 .. 56, 63 follow from 4.1 us, each held 1.67 us. Both bit
* states share one settling of the code: a carrier window with F180 = 0
* at 1.486 us into the plateau, the F180 LOAD at 1.496 us and a window
* with F180 = 1 at 1.656 us. The switch gates settle to 1 mV in 100 ns
* through their 20 kohm resistors. The post script reads 5 periods of
* RFOUT against the open-circuit source at the end of each window.

.include cells/arrsteer_coil.spice
.include cells/arrsteer_loads.spice
.include cells/arrsteer_dac.spice
.include cells/arrsteer_buf.spice
.include cells/arrsteer_bias.spice
.include cells/arrsteer_hybrid.spice
.include cells/arrsteer.spice
.include cells/arrsteer_bit180.spice
.include cells/arrsteer360.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/trim_codes.inc
.include benches/nodesets_chain.inc

* supplies and references
Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100

*==== trim-table register ==============================================
* RSTB, SCK, CSB, SDI, LOAD and STATE come from the vectors written by
* benches/func_stimulus.py (make cosim). The configuration and entries
* 0 to 15 are written from 20 ns, and state 0 is loaded at 0.8 us, so
* that the chain settles from the CEN step during the other writes.
* Entries 0 and 1 are written again for code 63 early in the second
* plateau. CFG2..CFG0 mark the configuration frame's CEN bits, which
* the control section sets from the tester's choice through Vcfg2..0.
.model frames d_source(input_file="$ROOT/build/cosim/func_stimulus.txt")
Aframes [rstb sck csb sdi_frame load state3 state2 state1 state0 cfg2 cfg1 cfg0] frames

Vcfg2  cen_set2 0 0
Vcfg1  cen_set1 0 0
Vcfg0  cen_set0 0 0
.model level  adc_bridge(in_low=0.5 in_high=0.5)
.model and2   d_and(rise_delay=100p fall_delay=100p)
.model or4    d_or(rise_delay=100p fall_delay=100p)
Acen   [cen_set2 cen_set1 cen_set0] [cen_bit2 cen_bit1 cen_bit0] level
Acfg2  [cfg2 cen_bit2] sdi_cen2 and2
Acfg1  [cfg1 cen_bit1] sdi_cen1 and2
Acfg0  [cfg0 cen_bit0] sdi_cen0 and2
Asdi   [sdi_frame sdi_cen2 sdi_cen1 sdi_cen0] sdi or4

* The register runs in Verilator: Icarus's libvvp runs once per process,
* and every analysis of the tester starts d_cosim afresh.
.model ctrl d_cosim simulation="$ROOT/build/cosim/arrsteer_ctrl.so"
Actrl  [rstb sck csb sdi load state3 state2 state1 state0]
+      [sdo reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 reg_f180 reg_cen2 reg_cen1 reg_cen0] ctrl

*==== register outputs to the chain ====================================
* Each output leaves through a 200 ps bridge into the kit's buf_2, the
* drive of a port buffer of the register's block. The DC sources in
* series are the tester's steps and are 0 V in the transient.
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)
Abridge [reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 reg_f180 reg_cen2 reg_cen1 reg_cen0]
+       [dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_f180 dac_cen2 dac_cen1 dac_cen0] bridge

Xbuf_d5   dac_d5   0 0 vdd vdd buf_d5   sky130_fd_sc_hd__buf_2
Xbuf_d4   dac_d4   0 0 vdd vdd buf_d4   sky130_fd_sc_hd__buf_2
Xbuf_d3   dac_d3   0 0 vdd vdd buf_d3   sky130_fd_sc_hd__buf_2
Xbuf_d2   dac_d2   0 0 vdd vdd buf_d2   sky130_fd_sc_hd__buf_2
Xbuf_d1   dac_d1   0 0 vdd vdd buf_d1   sky130_fd_sc_hd__buf_2
Xbuf_d0   dac_d0   0 0 vdd vdd buf_d0   sky130_fd_sc_hd__buf_2
Xbuf_f180 dac_f180 0 0 vdd vdd F180     sky130_fd_sc_hd__buf_2
Xbuf_cen2 dac_cen2 0 0 vdd vdd buf_cen2 sky130_fd_sc_hd__buf_2
Xbuf_cen1 dac_cen1 0 0 vdd vdd buf_cen1 sky130_fd_sc_hd__buf_2
Xbuf_cen0 dac_cen0 0 0 vdd vdd buf_cen0 sky130_fd_sc_hd__buf_2

Vd5    D5   buf_d5   0
Vd4    D4   buf_d4   0
Vd3    D3   buf_d3   0
Vd2    D2   buf_d2   0
Vd1    D1   buf_d1   0
Vd0    D0   buf_d0   0
Vcen2  CEN2 buf_cen2 0
Vcen1  CEN1 buf_cen1 0
Vcen0  CEN0 buf_cen0 0

* gated carrier, 0.05 V open circuit behind 50 ohm (-22 dBm available).
* At 0.2 V (-10 dBm) the varactors' own swing compresses the steering by
* 4 to 7 deg, which the small-signal sp bench cannot show.
Vgate gate 0 pwl(0.0000u 0 5.5860u 0 5.5870u 1 5.5936u 1 5.5946u 0 5.7560u 0 5.7570u 1 5.7636u 1 5.7646u 0 7.2560u 0 7.2570u 1 7.2636u 1 7.2646u 0 7.4260u 0 7.4270u 1 7.4336u 1 7.4346u 0 8.9260u 0 8.9270u 1 8.9336u 1 8.9346u 0 9.0960u 0 9.0970u 1 9.1036u 1 9.1046u 0 10.5960u 0 10.5970u 1 10.6036u 1 10.6046u 0 10.7660u 0 10.7670u 1 10.7736u 1 10.7746u 0 12.2660u 0 12.2670u 1 12.2736u 1 12.2746u 0 12.4360u 0 12.4370u 1 12.4436u 1 12.4446u 0 13.9360u 0 13.9370u 1 13.9436u 1 13.9446u 0 14.1060u 0 14.1070u 1 14.1136u 1 14.1146u 0 15.6060u 0 15.6070u 1 15.6136u 1 15.6146u 0 15.7760u 0 15.7770u 1 15.7836u 1 15.7846u 0 17.2760u 0 17.2770u 1 17.2836u 1 17.2846u 0 17.4460u 0 17.4470u 1 17.4536u 1 17.4546u 0 18.9460u 0 18.9470u 1 18.9536u 1 18.9546u 0 19.1160u 0 19.1170u 1 19.1236u 1 19.1246u 0)
Bcar   ref 0 V = 0.05*v(gate)*sin(2*3.14159265358979*2.45e9*time)

* 50 ohm ports, as resistors in the transient and as ports for the
* tester's measurement
Vp1    RFIN ref   dc 0 ac 1 portnum 1 z0 50
Vp2    RFOUT 0    dc 0 ac 1 portnum 2 z0 50

Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 F180 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer360

.include benches/tester.inc

* A 10 ns largest step lets the settling between windows take long
* steps; inside a window the truncation error sets the step.
.tran 1n 19.1300u 0 10n

.control
set num_threads=1
save v(ref) v(rfout)

*==== register set-up ===================================================
* The tester leaves its CEN steps at the chosen state; here CEN comes
* from the register, so the steps go back to 0 V and the choice goes
* into the configuration frame. The vectors are named apart from the
* digital nodes cfg2..cfg0, which an expression would read instead.
* The XSPICE devices would force trtol to 1 in every stretch, and
* xtrtol keeps the stretches' own 7.
alter vcen2 dc = 0
alter vcen1 dc = 0
alter vcen0 dc = 0
let chosen2 = floor($chosen/4) % 2
let chosen1 = floor($chosen/2) % 2
let chosen0 = $chosen % 2
alter vcfg2 dc = $&chosen2
alter vcfg1 dc = $&chosen1
alter vcfg0 dc = $&chosen0
set xtrtol = 7

*==== tolerances per window =============================================
* Each window is stepped at reltol=1e-4 from its gate edge, at trtol=1,
* reltol=3e-5 from 4.0 to 7.6 ns after it, where the phase is read, and
* at the default tolerances between windows. The trapezoidal steps shift
* the carrier phase as the square of the step: 4 deg at reltol=1e-4 (27
* steps a period), under 0.4 deg at 3e-5 (100 steps).
* The deck's own .tran is started with run, because a run started by the
* tran command keeps the options it started with and ignores any given
* while it is paused.
set edges = ( 5.5860u 5.5900u 5.5936u 5.7560u 5.7600u 5.7636u 7.2560u 7.2600u 7.2636u 7.4260u 7.4300u 7.4336u 8.9260u 8.9300u 8.9336u 9.0960u 9.1000u 9.1036u 10.5960u 10.6000u 10.6036u 10.7660u 10.7700u 10.7736u 12.2660u 12.2700u 12.2736u 12.4360u 12.4400u 12.4436u 13.9360u 13.9400u 13.9436u 14.1060u 14.1100u 14.1136u 15.6060u 15.6100u 15.6136u 15.7760u 15.7800u 15.7836u 17.2760u 17.2800u 17.2836u 17.4460u 17.4500u 17.4536u 18.9460u 18.9500u 18.9536u 19.1160u 19.1200u 19.1236u )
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
