*--------------------------------------------------------------------
* arrsteer_bias.spice   bias, threshold replica and VRET driver
*--------------------------------------------------------------------
* VRETS  VRET sensed back at the varactor gates (driver loop break)
* VREPL  replica source, driven by the follower sink
* VREPLS replica source sensed back at the follower input (follower loop break)
.subckt arrsteer_bias VMID VCTL VRET IBUF VDD VSS VRETS VREPL VREPLS

*--------------------------------------------------------------------
* Beta multiplier, 2.4 uA per branch
*--------------------------------------------------------------------
* Both pfets have four times their first gate area at the same W/L, because
* the threshold mismatch of the PB diode reaches g through every copy in the I2
* cell. XMP2 is stacked as XMT1 so that the copies keep their ratio. XMP1 is one
* long device: stacked as well, it left every operating point at ss, -40 C,
* 1.62 V to true gmin stepping. Its L=4 also takes back most of the 4 % that
* the stacked diode added to the single L=2 copies (IBUF, NB2): they are within
* 0.3 % of their old currents at 27 C, 1 % at 105 C and 2.6 % at -40 C.
XMP1   NC     PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=4    W=16    nf=8  ad=2.32 as=2.9 pd=18.32 ps=22.9
XMP2A1 PB     PB     SP2A   VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 2 um fingers, 1 um fingers at L=2 hit a bad model bin
XMP2A2 SP2A   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP2B1 PB     PB     SP2B   VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP2B2 SP2B   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74

* The core pair runs in weak inversion, so that the current is n kT/q ln 4 / R
* and scales with the other res_high_po parts. In moderate inversion it went as
* R^-1.45 and moved the span factor by 4 % at the res corners.
XMN1   NB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     L=2    W=40    nf=20 ad=5.8   as=6.38  pd=45.8  ps=50.38  $ 0.06 uA/um
XMN2   D2     NB     RS     VSS  sky130_fd_pr__nfet_01v8     L=2    W=160   nf=80 ad=23.2  as=23.78 pd=183.2 ps=187.78 $ K = 4
XR1    RS     VSS    VSS  sky130_fd_pr__res_high_po  W=0.35 L=17.69                                           $ 1.7 % under L=18, for the current lost with XMN2 at lower VDS

* The K = 4 device is cascoded from NB2. Unshielded, its drain followed VDD and
* the branch current rose 5 % from 1.62 to 1.98 V, which the I2 subtraction below
* magnified to a 15 % change of g at 27 C. With its gate on NC, 0.19 V above NB,
* the reference alone fell back to true gmin stepping at -40 C, 1.62 V.
XRN    NC     NB     VSS  sky130_fd_pr__res_high_po  W=0.35 L=100                                             $ about 100 kohm, holds XMP1 at its old VDS
XMN2C  PB     NB2    D2     VSS  sky130_fd_pr__nfet_01v8     L=1    W=80    nf=40 ad=11.6  as=12.18 pd=91.6  ps=96.18  $ weak inversion, XMN2 at 0.10 V VDS and 0.29 V left at -40 C, 1.62 V

* mirror reference at the unit density
XMP6   NB2    PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMN3   NB2    NB2    VSS    VSS  sky130_fd_pr__nfet_01v8     L=2    W=2     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ NB2 for every nfet copy

* start-up
* weak pull-up of four L=8 devices in series, since L=20 lands on a bad ss model bin
XMS1A  SU1    VSS    VDD    VDD  sky130_fd_pr__pfet_01v8   L=8    W=0.42  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1B  SU2    VSS    SU1    VDD  sky130_fd_pr__pfet_01v8   L=8    W=0.42  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1C  SU3    VSS    SU2    VDD  sky130_fd_pr__pfet_01v8   L=8    W=0.42  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1D  SU     VSS    SU3    VDD  sky130_fd_pr__pfet_01v8   L=8    W=0.42  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2   SU     NB2    VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=1     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS3   PB     SU     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=1     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* buffer bias
XMP3   IBUF   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=16    nf=8  ad=2.32 as=2.9 pd=18.32 ps=22.9   $ 5 uA

*--------------------------------------------------------------------
* Threshold replica and VMID follower
*--------------------------------------------------------------------
XMP4   VREP   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=4    W=4     nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16   $ about 0.6 uA replica current, one unit; L=4 W=4 for its share of the 27 C VRET offset
* Replica at about 0.0046 uA per square. With the beta current's own drift this density
* follows the varactor C-V centre's temperature slope. At the varactor's own geometry
* (L=0.55, 5 um fingers) the replica put VRET 35 mV above the C-V centre at every
* temperature, and because the span is scaled about VMID that constant offset moved
* the transition by about 1 LSB between 27 C and -40 C. L=1 with 0.65 um fingers sits
* 23 mV lower at every temperature and corner (within 1.5 mV).
XMR    VREP   VREP   VREPL  VSS  sky130_fd_pr__nfet_01v8   L=1    W=120  nf=184 ad=17.4 as=17.59 pd=173.3 ps=175.2

XMP5   FT     PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=4    W=4     nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16   $ tail of two units, each half matches the replica
XMP5B  FT     PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=4    W=4     nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
* The follower's pair, tail and diodes set most of the 27 C VRET offset. At L=2
* W=2 (pair W=4) it was 13 mV sigma and left the trim a C-V centre that moves
* against the codes; these sizes halve it.
XMF1   FD     VREPLS FT     FT   sky130_fd_pr__pfet_01v8_lvt L=1    W=16    nf=4  ad=2.32  as=3.48  pd=18.32 ps=27.48
XMF2   FO     VMID   FT     FT   sky130_fd_pr__pfet_01v8_lvt L=1    W=16    nf=4  ad=2.32  as=3.48  pd=18.32 ps=27.48   $ VMID sensed at this gate only
XMF3   FD     FD     VSS    VSS  sky130_fd_pr__nfet_01v8     L=4    W=4     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMF4   FO     FO     VSS    VSS  sky130_fd_pr__nfet_01v8     L=4    W=4     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* The replica's gate node already integrates the sink's error current, so the pair
* works into diodes and the sink is a plain mirror. A high-gain load here made a
* second integrator and left the loop with 5 deg of margin.
XMK    VREPL  FO     VSS    VSS  sky130_fd_pr__nfet_01v8   L=4    W=4     nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ equal to XMF4, sinks the replica current at balance
XCC    VREP   VSS    sky130_fd_pr__cap_mim_m3_1  W=16 L=16                                                    $ 0.5 pF, follower crossover under 1 MHz

*--------------------------------------------------------------------
* Span scaling g(T)
*--------------------------------------------------------------------
* An input-referred offset Vos of this stage puts g x Vos on VRET. The trim takes
* it out at 27 C, but g runs from 0.45 at -40 C to 0 at 105 C, so what is left
* at the ends is the change of g times Vos. The translinear loop and the current
* sources refer their mismatch to the input about ten times magnified (the V-to-I
* full scale, I x RS, against n kT/q), so those devices carry the area: with the
* first sizes the VRET drift between 27 C and the ends had a sigma of 3.8 to
* 4.7 mV under the kit's mismatch, now 1.4 to 1.7 mV (budget 3 mV).
* linear V-to-I, about 1 uA peak into the diodes
XMG5   GA     PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=6    W=18    nf=9  ad=2.9 as=2.9 pd=22.9 ps=22.9     $ about 1.9 uA each side; their difference times RS is an input offset, so 9 x the first area at the same W/L
XMG6   GB     PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=6    W=18    nf=9  ad=2.9 as=2.9 pd=22.9 ps=22.9
XMG1   DA     VMID   GA     VDD  sky130_fd_pr__pfet_01v8_lvt L=1    W=48    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06  $ lvt for headroom at VCTL = 0.80 V; W=48 for the offset
XMG2   DB     VCTL   GB     VDD  sky130_fd_pr__pfet_01v8_lvt L=1    W=48    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06
XRS    GA     GB     VSS  sky130_fd_pr__res_high_po  W=0.35 L=320                                             $ about 300 kohm degeneration

* gain cell, output difference = I2 x input difference / 1.9 uA
* XMG7, XMG8 are 1.45 times as wide as XMG3, XMG4. That ratio sets GT, the drain
* of the tail XMG11, which sits at the edge of triode at -40 C and so trims the
* cold end of g(T): the first cut (equal widths of 20) had the same GT, equal
* widths of 160 lowered it and put the span error at 4.6 % at -40 C.
XMG3   DA     DA     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=140   nf=28 ad=20.3  as=21.75 pd=148.1 ps=158.7  $ weak inversion for the translinear loop
XMG4   DB     DB     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=140   nf=28 ad=20.3  as=21.75 pd=148.1 ps=158.7
XMG7   CA     DA     GT     VSS  sky130_fd_pr__nfet_01v8     L=1    W=205   nf=41 ad=30.45 as=30.45 pd=222.2 ps=222.2
XMG8   CB     DB     GT     VSS  sky130_fd_pr__nfet_01v8     L=1    W=205   nf=41 ad=30.45 as=30.45 pd=222.2 ps=222.2
* Cascodes hold both output drains near 0.2 V. Without them the drain difference
* (X against GM) unbalanced the pair by 7 % at -40 C and moved VRET by 8 mV.
XMG12  X      NB2    CA     VSS  sky130_fd_pr__nfet_01v8     L=0.5  W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMG13  GM     NB2    CB     VSS  sky130_fd_pr__nfet_01v8     L=0.5  W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
* The mirror is degenerated: 430 kohm drops 0.10 V at 27 C and 0.15 V at -40 C,
* against n kT/q of about 35 mV, so a threshold step of it moves VRET 3.5 times
* less per mV at 27 C than in the first cut's L=4 W=20 mirror. A mirror of larger
* devices (W=40 L=4) did less and slowed the VRET step by 0.25 us at ss_cold.
XMG9   GM     GM     S9     VDD  sky130_fd_pr__pfet_01v8     L=2    W=10    nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16
XMG10  X      GM     S10    VDD  sky130_fd_pr__pfet_01v8     L=2    W=10    nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16
XRG9   VDD    S9     VSS  sky130_fd_pr__res_high_po  W=0.35 L=430                                             $ about 430 kohm
XRG10  VDD    S10    VSS  sky130_fd_pr__res_high_po  W=0.35 L=430
XMG11  GT     Q      VSS    VSS  sky130_fd_pr__nfet_01v8     L=2    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ tail I2

* I2 = I(XMT3) - 1.5 x I(XMT2), falls to zero near 105 C
* I2 is a small difference of two larger currents, so the threshold mismatch of
* XMT1 to XMT4 is magnified in g. Each is two strings of two of its first units
* in series: the same W/L at four times the gate area, with each unit at its
* old L so that g(T) keeps its shape. A single device of twice the W and L
* shifted the I2 terms and took 40 % off g at 27 C.
XMT1A1 DP     PB     ST1A   VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 1 : 1 of the PB diode, stacked alike
XMT1A2 ST1A   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMT1B1 DP     PB     ST1B   VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMT1B2 ST1B   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=8     nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74
XMT2A1 DP     DP     ST2A   VSS  sky130_fd_pr__nfet_01v8     L=1    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XMT2A2 ST2A   DP     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XMT2B1 DP     DP     ST2B   VSS  sky130_fd_pr__nfet_01v8     L=1    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XMT2B2 ST2B   DP     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XRP    DP     VSS    VSS  sky130_fd_pr__res_high_po  W=0.35 L=354                                             $ about 354 kohm, takes VGS/R and puts the zero of I2 near 105 C; 350 before the stacks
XMT3A1 Q      PB     ST3A   VDD  sky130_fd_pr__pfet_01v8   L=2    W=6     nf=3  ad=1.16 as=1.16 pd=9.16 ps=9.16     $ 3 : 4 of the PB diode
XMT3A2 ST3A   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=6     nf=3  ad=1.16 as=1.16 pd=9.16 ps=9.16
XMT3B1 Q      PB     ST3B   VDD  sky130_fd_pr__pfet_01v8   L=2    W=6     nf=3  ad=1.16 as=1.16 pd=9.16 ps=9.16
XMT3B2 ST3B   PB     VDD    VDD  sky130_fd_pr__pfet_01v8   L=2    W=6     nf=3  ad=1.16 as=1.16 pd=9.16 ps=9.16
XMT4A1 Q      DP     ST4A   VSS  sky130_fd_pr__nfet_01v8     L=1    W=12    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ 1.5 : 1; this pair of ratios gave the least span error over process
XMT4A2 ST4A   DP     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=12    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16
XMT4B1 Q      DP     ST4B   VSS  sky130_fd_pr__nfet_01v8     L=1    W=12    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16
XMT4B2 ST4B   DP     VSS    VSS  sky130_fd_pr__nfet_01v8     L=1    W=12    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16
XMT5   Q      Q      VSS    VSS  sky130_fd_pr__nfet_01v8     L=2    W=8     nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ left single, it must match the tail XMG11

*--------------------------------------------------------------------
* VRET driver, VRET = VREP + RF x (I(XMG7) - I(XMG8))
*--------------------------------------------------------------------
* Both sides of the pair are cascoded, and so is the load. With the plain
* five-device stage DD followed VDD while VRET did not, and the pair's drain
* voltage difference moved VRET by 14 mV/V at -40 C and 9.5 mV/V at 27 C.
XMD5   DT     NB2    VSS    VSS  sky130_fd_pr__nfet_01v8     L=2    W=16    nf=8  ad=2.32  as=2.9   pd=18.32 ps=22.9   $ 20 uA tail, slews 40 pF at 0.5 V/us
XMD1   DC1    VREP   DT     VSS  sky130_fd_pr__nfet_01v8     L=1    W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74  $ L=1, W=20 for the offset; the cascodes hold both drains equal
XMD2   DC2    X      DT     VSS  sky130_fd_pr__nfet_01v8     L=1    W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* The cascodes take their gate from VREP, so the pair's drains sit one lvt VGS
* below it on both sides (0.10 V of VDS left at ss_cold, -40 C) and need no bias.
XMD1C  DG     VREP   DC1    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMD2C  VRET   VREP   DC2    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=20    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* Self-biased cascode load. The lvt loads make room for the cascode and the
* 0.2 V across XRD at 1.62 V, -40 C; XMD4 and XMD3 then see equal VDS.
XMD3   DS3    DD     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=2    W=40    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ 5 um fingers
XMD4   DS4    DD     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=2    W=40    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9
XMD3C  DD     DG     DS3    VDD  sky130_fd_pr__pfet_01v8_lvt L=1    W=40    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9
XMD4C  VRET   DG     DS4    VDD  sky130_fd_pr__pfet_01v8_lvt L=1    W=40    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9
XRD    DD     DG     VSS  sky130_fd_pr__res_high_po  W=0.35 L=20                                              $ about 20 kohm, 0.2 V at 10 uA
XRF    VRETS  X      VSS  sky130_fd_pr__res_high_po  W=0.35 L=377.7                                            $ about 377 kohm, sets g = 0.246 at 27 C as before

.ends arrsteer_bias
