======================================
arrsteer design notes
======================================

1 Design
========

arrsteer is a reflection-type phase shifter. A lumped branch-line hybrid
splits RFIN between its through and coupled ports (P2, P3), each closed by
the same three-varactor load, and the two reflections recombine at the
isolated port (RFOUT). The phase of S21 follows the loads' reflection phase.
The two loads are drawn as one matched cell and every whole-path figure in
section 2 is simulated with that cell extracted. The hybrid, the coils and
the control blocks are schematics.

The load is the multi-varactor load of the thesis on new topologies of power
dividers, baluns and phase shifters (Chapter IV, sections IV.1.3 and IV.2):
a varactor C at the port node A1, a lumped 120 ohm section, and 2C at the
far node A2. The kit's varactor is quasi-static, so its channel resistance
is an explicit estimate in series with each varactor. The hybrid's port
capacitors carry a 3-bit centring bank that is set once at test, because
the MIM density moves by -11 % and +11.5 % at the cap corners while the
coils stay fixed. The main sizes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - Item
     - Value
     - Reason
   * - Varactor unit
     - nfet_01v8, L = 0.55 um, 46 fingers of 5 um, one instance per finger
     - L sets Q against ratio. The kit's body resistance is a fixed value
       per instance, so the schematic is split the way Magic extracts the
       drawn fingers. Three units per load, one at A1 and two at A2.
   * - DC block
     - 2.26 pF MIM (33.5 um square) per load
     - Rotates the arc so that its unused part sits near Gamma = +1, with
       the bank's P2/P3 capacitance.
   * - Section coil
     - 4.71 nH, Q 15
     - 6 % under the 120 ohm, 40 deg value. With the bias-following
       channel estimate the loss peaks at mid codes, where the section
       carries most current, and a shorter section lowers it.
   * - Centring bank
     - Fixed MIM plus 7 equal units per port node, 3 bits (1, 2, 4
       units); about 900 um of switch per pF
     - Ratio 1.25 per node with the off switches counted, so that
       densities 0.89 to 1.115 each have a state that centres the hybrid.
   * - Bias resistors
     - res_high_po, 40 kohm, one per RF node
     - Above 20 kohm for the RF node, 140 ns with the node capacitance.
   * - VRET bypass
     - 15.1 pF MIM per load
     - Over ten times the largest varactor of its group (1.45 pF). A
       doubled bypass gains 0.05 dB and slows VRET settling past 2 us.
   * - Channel-resistance estimate
     - L / (12 W mu Cox Vov), Vov following each code's bias
     - Vov in charge-sheet form from the ``cv`` bench, scaled by the
       channel's share of the capacitance (section 3.3.3).
   * - DAC unit resistor
     - res_high_po 40 kohm
     - The worst ladder current, 0.551 V / R at code 21, must stay under
       20 uA.
   * - Buffer
     - lvt pfet pair W = 40, L = 1; 90 uA output sink; Cc = 3 pF
     - Input range to 0.80 V at ss_cold, UGBW above 2 MHz with the bias
       current 30 % low.
   * - Span scaling g(T)
     - Gain cell with a tail current that falls to zero near 105 C, fed by
       a cascoded weak-inversion beta multiplier
     - 1 - g = (1 + h) T / 378 K - h with h = 0.185 from the kit, within
       3 % over supply and temperature (section 4.1).

The top cell holds the section coils, the channel-resistance estimates and the
estimated wire loads of the routing between blocks, because they are ideal
elements. The loads' own nets come with their extraction. Three ports were
added so that the stability bench can open every loop: INN of
``arrsteer_buf`` (tied to OUT in the top), VRETS and VREPLS of
``arrsteer_bias`` (tied to VRET and VREPL). ``arrsteer_loads`` carries the
varactors' source-drain nets (A1V, A2V, B1V, B2V) as ports, so that the
estimates stay outside the drawn cell. The hybrid holds its own four coils
and the centring bank with its enable inverters, and the top holds the two
section coils.

1.1 Trim and centring state on the benches
------------------------------------------

The state of the centring bank is chosen at test from the part's own
measurement, so every row is judged in the state that the trim would set on
that part. The RF benches (``sp``, ``trim``, ``func``) include
``benches/tester.inc``. In one ngspice run it simulates the tester's
measurement at 27 C and 1.8 V: S21 and S11 at 2.40, 2.45 and 2.50 GHz at
the sixteen trim codes, in all eight states. It then calls the product's
state choice (``python3 -m arrsteer.sparams --choose``, which uses
``arrsteer.trim.choose_state``), reads the state back from a one-point raw
file, restores the corner's temperature and supply, and sets the state.
The bench then runs its own analysis in that state, and its post script
chooses the state again from the same files and refuses a sweep in another
state. Because it is one run, the measurement and the sweep see one
mismatch draw.

The corner's 64-code sweep runs in the chosen state only. A sweep in all
eight states cost 640 operating points per run against 192, which put the
60 mismatch runs of the return-loss row past the 30 minutes that CI aims
at. The ``hybrid`` bench shows every state at every density.

The trim's sixteen measurement codes are fixed before any part is measured,
in ``benches/trim_codes.inc``, written by ``benches/trim_codes.py`` from the
typical design table (``make trim-codes``): 0 6 11 16 21 25 28 32 35 38 41
44 48 52 57 63, taken at equal steps along the typical curve in state 3.
The trim bench fits the part's phases at those codes alone. The table is
chosen during the run, as the centring state is: the deck calls the post
script with ``--table``, which fits the measurement and writes the table's
codes to a raw file, and the four ends then simulate only those codes. The
post script chooses the table again from the same files and refuses a run
that simulated other codes. The sixteen-state trim of the chain does the
same in its own bench, ``trim16`` (section 10.4).

The RF benches include ``benches/nodesets.inc``, a first guess for the bias
and buffer nodes written by ``benches/nodesets.py`` from the operating point
at tt, -40 C and 1.62 V (``make nodesets``). The chain's decks include
``benches/nodesets_chain.inc``, the same guess on the chain's node names,
because ngspice drops a nodeset on a node that the deck does not have with
no more than a warning. Section 11.2 gives why the guess is taken at the
cold end and what it changes.

2 Results
=========

2.1 Whole circuit
-----------------

The rows of the specification and the project's own rows are given in the
following table. They come from the clean-clone run of ``.ci/run``
(``signoff run`` of the three configurations after ``make extract``,
1443 s of wall time on 8 cores) with the loads and the 180 deg bit
extracted and every other block as its schematic. The main configuration
ends SIGNOFF OPEN with only the rows of ``signoff/pending`` open, and the
loads' and the bit's configurations SIGNOFF PASS.
signoff's table words every row "on the schematic" because the other blocks
stay schematics. Every block is transistors in these runs, the code reaches
the loads through the DAC, the buffer and the bias, and each corner runs in
the centring state that the trim chose from its own 27 C measurement
(state 3 at tt, 0 at ss_cold and 7 at ff_hot for the shifter, in every
mismatch sample too). The chain's rows are in section 10 and the
operating-point rows in section 11.

.. list-table::
   :header-rows: 1
   :widths: 34 14 17 17 17

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - phase_range (deg)
     - >= 240
     - 261.9
     - 254.3
     - 271.6
   * - insertion_loss (dB)
     - <= 7
     - 6.41
     - 6.31
     - 6.76
   * - loss_variation (dB)
     - <= 3
     - 1.37
     - 1.40
     - 1.48
   * - return_loss (dB), worst of 20 samples
     - >= 10
     - 17.90
     - 17.06
     - 17.74
   * - trim_rms (deg)
     - <= 6
     - 1.44
     - 1.84
     - 1.69
   * - settling (us)
     - <= 2
     - 0.91
     - 1.46
     - 0.72
   * - supply_current (uA)
     - <= 210
     - 161.6
     - n/a
     - n/a
   * - function_tt, function (deg)
     - >= 240
     - 262.1
     - 255.1
     - 271.9
   * - stability (deg)
     - >= 45
     - 76.4
     - 77.7
     - 75.3
   * - startup (us)
     - <= 5
     - 1.59
     - 2.58
     - 1.62
   * - hybrid_return_loss (dB, own row, schematic)
     - >= 10
     - 15.45
     - 14.87
     - 15.11
   * - span_scaling (%, own row, schematic)
     - <= 3
     - 1.45
     - 2.52
     - 2.31
   * - dac_inl (LSB, own row, schematic)
     - <= 0.5
     - 0.095
     - 0.080
     - 0.106
   * - phase_range_mismatch (deg, own row, worst of 20 samples)
     - >= 240
     - 259.0
     - 251.6
     - 269.4
   * - trim_rms_nominal (deg, own row)
     - <= 2.5
     - 1.44
     - 1.84
     - 1.69
   * - vret_supply (mV/V, own row, schematic)
     - <= 3
     - 2.45
     - 2.56
     - 2.45
   * - vret_centre (mV, own row, schematic)
     - <= 2
     - 1.35
     - 2.68 (missed)
     - 3.09 (missed)
   * - model_agreement (deg, model against transistors)
     - <= 4 at tt
     - 0.33
     - 0.54
     - 0.21
   * - agree16_deg (deg, own row, model against the chain)
     - <= 4 at tt
     - 0.32
     - 0.54
     - 0.21
   * - yield_6deg (own row, model, 2000 draws at x 1.37)
     - every draw
     - 0.9995 (missed)
     - 0.9995 (missed)
     - 0.9995 (missed)
   * - yield16_6deg (own row, model, 2000 draws at x 1.37)
     - every draw
     - 1.0000
     - 1.0000
     - 1.0000
   * - trim_yield_vret_only (own row, model)
     - >= 0.98
     - 1.000
     - 1.000
     - 0.990
   * - trim16_yield (own row, model)
     - >= 0.95
     - 1.000
     - 1.000
     - 1.000
   * - phase_range_360 (deg, stretch, chain)
     - >= 360
     - 360
     - 360
     - 360
   * - trim_yield (stretch, model)
     - >= 0.95
     - 1.000
     - 1.000
     - 1.000

The loads' configuration, ``signoff run signoff/arrsteer_loads.toml``,
runs its own ``sp`` and ``cv`` and passes with DRC, LVS and the layout
fault (section 5). The model and its figures are in section 6. Both
planted circuit faults are caught (sections 4.3 and 4.4). The range at
ss_cold is 14.3 deg over its limit and 0.7 deg under the 255 deg budget
(section 5.5). The curves of S21 phase and insertion loss against code at
2.45 GHz (``doc/phase_vs_code.png``, ``doc/loss_vs_code.png``) are drawn by
``doc/plot_sp.py`` from the same run's Touchstone files.

2.2 Schematic against extracted loads
-------------------------------------

The whole path with the loads' schematic and with their extraction is
given in the following table. The schematic runs are
``signoff sim signoff/arrsteer.toml sp --corner CORNER --samples 0
--schematic``, the extracted ones the runs of section 2.1. Each corner is
in its trim state in both.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt sch
     - tt ext
     - ss_cold sch
     - ss_cold ext
     - ff_hot sch
     - ff_hot ext
   * - IL (dB)
     - 6.15
     - 6.27
     - 6.08
     - 6.20
     - 6.59
     - 6.51
   * - Spread (dB)
     - 1.12
     - 1.31
     - 1.22
     - 1.40
     - 1.24
     - 1.33
   * - Range (deg)
     - 263.5
     - 252.4
     - 253.9
     - 242.1
     - 272.9
     - 262.9
   * - RL (dB)
     - 17.91
     - 17.93
     - 17.02
     - 17.04
     - 17.64
     - 17.69

The extraction costs 10 to 12 deg of range. The drawn wiring adds 32 fF
(A1V) and 64 fF (A2V) between the varactor nets and VRET, which is fixed
capacitance beside the varactors and lowers their ratio, and 85 fF across
each DC block.

2.3 Crossings
-------------

The crossings of the specification's ranges were run once outside CI, with
each block's shortest bench, as recorded in section 4.2. The RF path was run
at the two passive crossings with the ``sp`` and ``hybrid`` benches, loads
extracted (``signoff sim build/cross.toml BENCH --corner CORNER --samples
0``, with the configuration of section 4.2). The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C, 1.62 V, res and cap low
     - ff, 105 C, 1.98 V, res and cap high
   * - Trim state
     - 7
     - 0
   * - IL / spread (dB)
     - 6.22 / 1.04
     - 6.31 / 1.45
   * - Range (deg)
     - 253.2
     - 253.1
   * - RL (dB)
     - 17.81
     - 17.87
   * - Hybrid RL, reflecting loads, best state (dB)
     - 15.15
     - 15.40
   * - Switch Q, P1 / P2 unit
     - 90.5 / 91.2
     - 53.0 / 53.2

Every block works at every crossing. The span factor missed its own 3 %
at the two passive crossings (3.20 % and 3.10 %) until the beta
multiplier's cascode took its gate from NB2 (section 11.2), and is now
2.97 % at both. The VRET tracking drift at ss with res low is 7.46 mV
against a 3 mV budget (section 4.2).

2.4 Datasheet table and curves
------------------------------

The datasheet's characteristics table and curves are made by ``make
datasheet`` from the run folders of the last ``signoff run
signoff/arrsteer.toml`` in ``build/signoff/arrsteer/spec/``. The steps are
given in the following table. Each stops with an error and a non-zero exit
when its run folder or input file is missing or garbled.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Script
     - Reads
     - Writes
   * - ``doc/values_table.py``
     - ``values.csv``, ``signoff/arrsteer.toml`` and its limits
     - ``doc/datasheet_values.rst`` (committed, first line says it is
       generated)
   * - ``doc/plot_sp.py``
     - ``sp/CORNER/sp_sS_CODE.s2p``
     - ``phase_vs_code.png``, ``loss_vs_code.png``, ``rl_vs_code.png``
   * - ``doc/plot_trim.py``
     - ``trim/CORNER/trim_states.csv``
     - ``trim_error.png``
   * - ``doc/plot_model.py``
     - ``model/tt/model_phase.csv``, ``model/tt/model_noise.csv``
     - ``model_vs_path.png``, ``phase_noise.png``

The trim bench's post script now also writes ``trim_states.csv`` into its
run folder (header ``temp_c,vdd_v,phase_state,code,target_deg,error_deg``,
eleven states at 27 C, 1.8 V and at the four ends). What it prints is
unchanged. Run by hand on copies of the three trim run folders of the
sign-off run (``python3 benches/trim_post.py FOLDER``), it printed exactly
the lines of each folder's ``post.log``.

``doc/values_table.py`` takes each row's wording, its view (extracted,
schematic or model) and its bench from its own map, and refuses a row that
the map does not hold. The typical value of a row that runs mismatch
samples only is the mean of its tt samples.

``doc/plot_model.py`` refuses a missing file, a wrong header and a table
that does not hold each of the 64 codes once. The worst code of the phase
noise curve is the one with the highest noise at 100 kHz, as the model
bench picks it.

3 RF path
=========

3.1 Centring bank
-----------------

Each of the hybrid's four port nodes carries a fixed cap_mim_m3_1 and a
3-bit binary bank of identical cap_mim_m3_1 units (1, 2 and 4 units per bit).
Every unit has its own nfet_01v8 switch (L = 0.15 um, 5 um fingers) from its
bottom plate to VSS and its own res_high_po pull-up (W = 0.35 um,
L = 105 um, about 100 kohm) from the bottom plate to the inverted enable.
An off unit therefore has its drain at VDD, which cuts its junction
capacitance by a third against 0 V and keeps the junction reversed under
the RF swing. An on unit has both ends of the pull-up at 0 V. The bank
draws no DC current. The state is S = 4 CEN2 + 2 CEN1 + CEN0, and a larger
S switches more units on, so it gives more capacitance.

Two inverters per bit, built from kit transistors inside the hybrid cell,
make ENB (to the pull-ups) and EN (to the switch gates) from each CEN pin.

The bank on each node is in proportion to the node's total, so every node
moves by the same fraction per step. The sizes are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - P1, P4 (arrsteer_hybrid_bank_in)
     - P2, P3 (arrsteer_hybrid_bank_load)
   * - Fixed MIM
     - 35.37 um square, 2.52 pF
     - 32.31 um square, 2.11 pF
   * - Unit MIM
     - 8.29 um square, 0.142 pF
     - 7.59 um square, 0.120 pF
   * - Unit switch
     - W = 130 um, nf = 26 (about 900 um per pF)
     - W = 110 um, nf = 22 (about 920 um per pF)
   * - Unit pull-up
     - res_high_po 0.35 x 105 um
     - res_high_po 0.35 x 105 um

The switch width was set from the on resistance measured in a scratch deck
(nfet_01v8, L = 0.15 um, gate at VDD): 758, 753 and 982 ohm um at tt,
ss_cold and ff_hot, and 1108 ohm um at ss, 105 C, 1.62 V. The 520 ohm um
first assumed is optimistic, so the 650 um per pF first proposed gives Q 43 at
ff_hot. The off capacitance with the drain at 1.6 V is 0.47 to 0.50 fF/um
(0.60 to 0.73 fF/um at 0 V).

Because the off switches do not follow the MIM density, the node's ratio
depends on the density, and a linear bank of seven equal steps cannot have
a ratio of 1.25 at density 0.89 and steps of 3.7 % at density 1.115 at the
same time. The bank is sized to meet both budgets at nominal density and
1.8 V. Its figures from the ``hybrid`` bench are given in the following
table (``signoff sim signoff/arrsteer.toml hybrid --corner CORNER --samples 0
--out build/fh2_CORNER``, schematic, density 1.0 unless stated).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - P1 node, C(0) to C(7) (pF)
     - 2.80 to 3.52
     - 2.82 to 3.52
     - 2.78 to 3.52
   * - P2 node, C(0) to C(7) (pF)
     - 2.34 to 2.95
     - 2.36 to 2.95
     - 2.32 to 2.95
   * - Ratio C(7)/C(0), P1 / P2 node
     - 1.258 / 1.259
     - 1.250 / 1.250
     - 1.267 / 1.268
   * - Ratio at the corner's own density, P1 / P2
     - 1.258 / 1.259
     - 1.266 / 1.267
     - 1.251 / 1.251
   * - Largest step (%)
     - 3.65
     - 3.53
     - 3.78
   * - Largest step at the corner's own density (%)
     - 3.65
     - 3.77
     - 3.53
   * - Switch Q, one unit on, P1 / P2 unit
     - 78.2 / 78.7
     - 69.0 / 69.3
     - 69.4 / 70.0

The supply sets the off drains' bias, so the off capacitance is larger at
1.62 V and smaller at 1.98 V, which moves the ratio and the step with the
corner. At ss, 105 C, 1.62 V (``--corner ss_cold --at temp=105``), which is
no sign-off corner, the switch Q is 46.9 and 47.1.

The hybrid's return loss with reflecting loads, in each density's best
state, is given in the following table (same runs).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner (own density)
     - density 0.89
     - density 1.0
     - density 1.115
   * - tt (1.0)
     - 15.15 dB, state 7
     - 15.45 dB, state 3
     - 15.15 dB, state 0
   * - ss_cold (1.115)
     - 15.15 dB, state 7
     - 15.32 dB, state 3
     - 14.87 dB, state 0
   * - ff_hot (0.89)
     - 15.11 dB, state 7
     - 15.42 dB, state 3
     - 15.43 dB, state 0

The project's row ``hybrid_return_loss`` takes the corner's own density in
its best state: 15.45 dB (tt, state 3), 14.87 dB (ss_cold, state 0) and
15.11 dB (ff_hot, state 7), against 15.42, 9.09 and 10.51 dB of the first
cut. At tt in state 3 the two-pass loss round the circle is 1.34 to
4.45 dB, the worst used arc 3.93 dB, the return loss with matched loads
19.9 dB and the isolation 15.8 dB. Typical picks state 3, not the benches' default state 4, because the
off switches add a fixed part that does not scale with the MIM.

3.2 Hybrid bench
----------------

The ``hybrid`` bench runs the hybrid at the corner's own MIM density first,
then at the kit's low, nominal and high MIM parameters, in every state. The
kit's cap corners change both the area density ``sw_cap_mim_ca`` (1.78,
2.00 and 2.23 fF/um2) and the edge growth ``sw_cap_mim_dw`` (0.055, 0.15
and 0.245 um), so a small unit moves by more than a large fixed MIM (an
8.29 um unit moves by -13 % and +14 %). The bench reproduces both. Because
``alterparam`` cannot reach the kit's parameters, two probe MIMs (10 and
50 um) give the corner's own pair, and every MIM of the hybrid is then
altered to the value that the other pair gives its size. The bench prints
the return loss and the used-arc loss for every density and state, the best
state per density, the bank's capacitance, ratio and steps per density, the
switch Q, and then the first cut's figures at the corner's own density in
its best state (``hyb_state_best``).

3.3 Insertion loss attempts
---------------------------

Every figure in this section comes from the whole-path ``sp`` bench on the
schematic, every block transistors, with
``signoff sim signoff/arrsteer.toml sp --corner CORNER --samples 0 --out
build/NAME``. Runs in a state other than the committed default (state 4)
were made with the CEN sources of a local, uncommitted copy of
``benches/sp.sp`` set to that state. The figures are the worst over
2.40 to 2.50 GHz and all 64 codes. Before the attempts, with the varactors
split one instance per finger and the first-cut hybrid, the loss was 6.06,
6.82 and 7.96 dB at tt, ss_cold and ff_hot.

3.3.1 Passive values for the worst corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The passive values found for the worst corner before the finger split were
run again on the first-cut hybrid (no bank): series coils 2.267 nH
(x 0.987), shunt coils 3.342 nH (x 1.029), P1 and P4 MIM 39.02 um square,
P2 and P3 MIM 36.36 um square, DC block 41.06 um square, section coil
5.095 nH. The results (``--out build/att_a/sp_CORNER``, the values applied
to a local copy of the cells) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - IL (dB)
     - Spread (dB)
     - Range (deg)
     - RL (dB)
   * - tt
     - 6.00
     - 1.58
     - 255.6
     - 14.8
   * - ss_cold
     - 6.65
     - 2.64
     - 255.5
     - 10.6
   * - ff_hot
     - 6.94
     - 2.69
     - 260.4
     - 11.0

The finger split raised the varactors' Q, so these values now meet 7 dB at
every corner (before the split: 6.68, 7.45 and 7.58 dB). They miss the
budgets for loss (6.7 dB), spread (2.5 dB) and return loss with margin
(10.6 dB against 10.5 dB before mismatch), so they were not kept.

3.3.2 Centring bank with the loads re-optimised
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank of section 1 (P2/P3 fixed part 31.81 um and unit 7.44 um at that
time) was combined with the first-cut coils and the section coil of
5.01 nH, and the DC block, the P2/P3 fixed part and the section coil were
searched for the worst corner. The search ran on hand-run copies of the
``sp`` deck in signoff's simulator mode (33 codes, three frequencies, one
state per corner, 17 points), so its figures are not records. A larger DC
block lowered the ff_hot loss and narrowed the range at ss_cold, and other
P2/P3 fixed parts and section coils of 4.80 to 5.30 nH were worse at the
worst corner. A DC block of 32.7 um (2.16 pF) keeps the range above its
budget and was kept.

The state of each corner was chosen by the smallest worst loss at 2.40
and 2.50 GHz, as the trim does, with the full 64 codes and 11 frequencies
in the same hand-run copies. The chosen states gave 6.06 dB at tt (states 2
and 4 gave 6.34 and 6.33 dB), 5.90 dB at ss_cold (state 1 gave 6.19 dB)
and 6.59 dB at ff_hot (state 6 gave 6.87 dB). The whole-path figures in
the chosen states (``--out build/b_CORNER_sSTATE``) are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - State
     - IL (dB)
     - Spread (dB)
     - Range (deg)
     - RL (dB)
   * - tt
     - 3
     - 6.06
     - 1.22
     - 267.6
     - 17.7
   * - ss_cold
     - 0
     - 5.90
     - 1.36
     - 256.5
     - 16.8
   * - ff_hot
     - 7
     - 6.59
     - 1.20
     - 278.2
     - 17.7

These meet the limits and the budgets of loss (6.7 dB all, 6.45 dB
typical), spread, range and return loss at every corner, with the
constant channel-resistance estimate. ff_hot sits at the top state and
ss_cold at the bottom one, so the bank has no spare state at either end.

3.3.3 Loss at typical
~~~~~~~~~~~~~~~~~~~~~

The section coil came first. In the search copies, section coils of 4.6,
4.8 and 5.3 nH with DC blocks of 31.5 and 34.0 um all gave a higher loss at
tt than 5.01 nH with 32.7 um, so with the constant estimate and a Q-15
coil the section's value was already at its optimum for typical.

The VRET bypass came second. Doubling it to 29.5 pF per load (70 um
squares) lowered the ff_hot loss by about 0.05 dB in the search copies and
left tt unchanged, but it stretched the settling at ss_cold to 2.27 us
(``signoff sim signoff/arrsteer.toml settle --corner ss_cold --samples 0
--out build/f_settle_ss``), over the 2 us limit. The bypass stays at
15.1 pF. The review's 0.2 dB for an ideal VRET comes from the return that
the six varactors share, which a larger shared bypass barely reaches. A
bypass of its own at each varactor group's gate fingers would be the next
step, but that changes the loads' instance structure, so it was not made.

Third, the channel-resistance estimate was made to follow each code's bias.
The estimate L / (12 W mu Cox Vov) is kept, with Vov in the charge-sheet
form s ln(1 + exp(x)), x = (VGS - Vth) / s, and Vth, h and the slope s from
the ``cv`` bench at tt. Only the channel's share of the varactor's
capacitance passes through the channel, so the series-equivalent value is
scaled by (Cch / C)^2. The estimate falls to about 0.6 of the old value at
code 0 and rises to about 2.4 times it near the middle of the C-V, where
the varactor's Q is about 20 at 27 C and lower at 105 C. The process
shift of the C-V centre (+13 and -19 mV at ss and ff) is not in the
estimate. On the design of section 3.2, in its chosen states, the loss
rose as given in the following table (``--out build/c2_CORNER_sSTATE``,
the section 3.2 values applied to a local copy of the cells).

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - State
     - IL (dB)
     - Spread (dB)
     - Range (deg)
     - RL (dB)
   * - tt
     - 3
     - 6.59
     - 1.56
     - 267.8
     - 17.8
   * - ss_cold
     - 0
     - 6.19
     - 1.40
     - 256.6
     - 17.0
   * - ff_hot
     - 7
     - 7.13
     - 1.91
     - 278.4
     - 17.9

With this estimate a shorter section pays, because the loss now peaks in
the middle codes where the section carries the most current. A second
search (9 points) gave a section coil of 4.71 nH, a DC block of 33.5 um
(2.26 pF) and a P2/P3 fixed part of 32.31 um (2.11 pF), with the P2/P3
unit then raised to 7.59 um to keep that bank's ratio at 1.25. The
final figures in the chosen states (``--out build/g_CORNER_sSTATE``, the
committed cells) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - State
     - IL (dB)
     - Spread (dB)
     - Range (deg)
     - RL (dB)
   * - tt
     - 3
     - 6.15
     - 1.16
     - 262.4
     - 17.9
   * - ss_cold
     - 0
     - 6.09
     - 1.24
     - 252.4
     - 17.0
   * - ff_hot
     - 7
     - 6.56
     - 1.23
     - 271.6
     - 17.7

The neighbouring states were run too: tt state 2 6.42 dB and state 4
6.56 dB, ss_cold state 1 6.53 dB, ff_hot state 6 6.85 dB. The worst loss
sits at a band edge in every run (2.50 GHz at tt and ss_cold, 2.40 GHz at
ff_hot). Every corner meets 7 dB and the 6.7 dB budget, and typical meets
6.45 dB. The range at ss_cold, 252.4 deg, is under its 255 deg budget and
above the 240 deg limit. Settling is 0.81, 1.27 and 0.73 us at tt, ss_cold
and ff_hot, and the loops' phase margin at tt is 79.8 deg. The ``func``
bench at tt, in its default state 4, steers 260.1 deg, and its transient
takes about 1.4 times as long with the behavioural estimate. The trim bench
was not run with these values.

4 Control and bias
==================

4.1 Span scaling
----------------

4.1.1 Design
~~~~~~~~~~~~

The span factor 1 - g(T) is set by the gain cell of ``arrsteer_bias``.
Its tail current I2 is the difference of a VGS/R current and a copy of the
beta-multiplier current, and it falls to zero near 105 C. Because I2 is a
difference, any error in either term is magnified in g, most of all near the
zero. Two levers were applied, one after the other, and both are in the cell.

#. **Supply.** The K = 4 device of the beta multiplier is cascoded (XMN2C),
   with its gate on NB2. Its gate first sat on NC, 0.19 V above NB through
   XRN at -40 C, which left the reference marginal for the operating point
   (section 11.2). Unshielded, its drain
   followed VDD, the reference current rose 5 % from 1.62 to 1.98 V, and g
   moved by 15 % at 27 C. The supply now moves the span error by about
   0.3 % at any temperature.
#. **Resistor corner.** The core pair (XMN1, XMN2) runs in weak inversion
   at 0.06 uA/um, so that the reference current is n kT/q ln 4 / R and
   scales with the other res_high_po parts. In moderate inversion it went
   as R^-1.45, and the span error moved by 3 to 4 % between res low and res
   high at tt. The nfet copies (driver tail, gain-cell cascodes, start-up
   sense) now take their gate from NB2, a unit-density diode fed by its own
   pfet copy (XMP6, XMN3), so that their currents keep their old values.

After each lever the mirror ratios of the I2 cell, XRP and XRF were set
again by a grid sweep of the bias cell alone on the schematic (under 200
runs in all), at 1.8 V and eight temperatures from -40 to 105 C. The sweep
after the first lever covered the three locked corners, and the sweep after
the second also covered ss with res and cap low and ff with res and cap
high. XRF was then chosen for the smallest worst error. The sizes that
changed are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - Device
     - Before
     - After
     - Reason
   * - XMN2C, XRN
     - (none)
     - nfet L 1, W 80; res_high_po L 100
     - Cascode of the K = 4 device against the supply
   * - XMN1, XMN2
     - W 2 and W 8, L 2
     - W 40 and W 160, L 2
     - Weak inversion, current as 1/R
   * - XR1
     - L 28 (29 kohm)
     - L 17.69 (19 kohm)
     - 2.4 uA per branch at tt, 27 C, with XMN2C's gate on NB2
   * - XMP6, XMN3
     - (none)
     - pfet W 8 L 2; nfet W 2 L 2
     - NB2 reference for the nfet copies
   * - XMT3, XMT4
     - 1.25 : 1 and 2.5 : 1
     - 0.75 : 1 and 1.5 : 1
     - Least span error over the five corners
   * - XRP
     - L 370
     - L 350 (350 kohm)
     - Zero of I2 near 105 C
   * - XRF
     - L 340
     - L 421 (420 kohm)
     - Slope of g, since I2 is smaller

Later steps set XRF to L 377.7 (section 4.5.2) and XRP to L 354 with the
I2 cell's devices stacked (section 13.2).

4.1.2 Bench
~~~~~~~~~~~

The ``bias`` bench checked the span at -40, 27 and 105 C only. g(T) bends
near its zero, and the old cell had its largest error between those points
(5.35 % at 70 C at ff_hot, 1.8 V, against 4.34 % at -40 C). The bench now
also checks the span and the tracking at 0, 50, 70, 85 and 95 C, each at
1.62, 1.8 and 1.98 V. Loop gains and transients still run at the three ends.

4.1.3 Results
~~~~~~~~~~~~~

The figures of the ``bias`` bench at each stage are given in the following
table. Every figure is from the schematic, with
``signoff sim signoff/arrsteer.toml bias --corner CORNER --samples 0 --out build/NAME``.
The first line was run with the bench at three temperatures, the others with
eight.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - span_err_max_pct (%)
     - tt
     - ss_cold
     - ff_hot
   * - First cut
     - 3.36
     - 2.24
     - 5.24
   * - Cascode only
     - 1.34
     - 2.82
     - 2.61
   * - Cascode and weak-inversion core
     - 1.20
     - 2.41
     - 2.83

The other figures of the final cell are given in the following table, from
the ``bias``, ``stb``, ``startup``, ``settle`` and ``idd`` benches on the
schematic (``signoff sim signoff/arrsteer.toml BENCH --corner CORNER
--samples 0``). The first-cut values are in brackets.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - span error, worst (%)
     - 1.20 (3.36)
     - 2.41 (2.24)
     - 2.83 (5.24)
   * - tracking drift after trim, worst (mV)
     - 3.53 (3.48)
     - 2.82 (4.37)
     - 4.44 (4.58)
   * - VRET - VMID less the C-V centre, 27 C, 1.8 V (mV)
     - 28.4 (29.2)
     - 23.0 (23.9)
     - 35.6 (36.7)
   * - VRET headroom, -40 C, 1.62 V, VCTL 0.80 V (V)
     - 0.41 (0.41)
     - 0.39 (0.39)
     - 0.43 (0.43)
   * - VMID error (mV)
     - 0.00003
     - 0.00003
     - 0.00003
   * - PM follower / VRET driver, bias bench (deg)
     - 99.4 / 76.3
     - 99.7 / 77.0
     - 98.5 / 75.5
   * - stb: pm_min_deg
     - 77.5 (79.8)
     - 79.2 (80.7)
     - 77.0 (78.6)
   * - startup: t_start_us
     - 2.01 (1.41)
     - 3.22 (2.30)
     - 1.47 (0.96)
   * - settle: t_settle_us
     - 0.86 (0.81)
     - 1.33 (1.28)
     - 0.69 (0.71)
   * - idd: total_ua (row at tt only)
     - 162.5 (164.4)
     - 119.8
     - 223.7
   * - bias block current, 27 C (uA)
     - 40.7 (40.4)
     - 36.9 (36.2)
     - 46.2 (46.9)

The current at ff_hot rose from 208.9 uA (cascode only) to 223.7 uA,
because the weak-inversion reference grows with absolute temperature. The
row is judged at tt only, where it is 162.5 uA against the budget of 185 uA.
Start-up is slower because the wide core devices load NB, and it stays
under 5 us.

The ``trim`` bench was run once at tt on the final cell
(``signoff sim signoff/arrsteer.toml trim --corner tt --samples 0``,
schematic). Its worst end is 4.65 deg RMS at -40 C, 1.98 V, against 4.92 deg
on the first cut. The other ends are 1.24 deg (27 C, 1.8 V), 1.60 deg
(-40 C, 1.62 V), 2.04 deg (105 C, 1.62 V) and 1.40 deg (105 C, 1.98 V). The
gap between 1.62 and 1.98 V at -40 C points at the supply dependence of
VRET, not at the span. trim was not run at ss_cold or ff_hot.

4.2 Crossings of the specification
----------------------------------

The crossings were run once, outside CI, with each block's shortest bench.
The slow-cold case is the ss_cold corner itself (ss, -40 C, 1.62 V, res and
cap high). The fast-hot case at low supply is
``--corner ff_hot --at vdd=1.62``. The passive swaps use a scratch
configuration, ``build/cross.toml``, which is not committed. It includes
``signoff/arrsteer.toml`` and adds two corners, so that the committed
benches run unchanged.

.. code-block:: toml

   include = "signoff/arrsteer.toml"

   [[corner]]
   name = "ss_rclow"
   process = "ss"
   vdd = 1.62
   temp = -40
   res = "low"
   cap = "low"
   params = {vrefh = 0.81, vrefl = 0.10}

   [[corner]]
   name = "ff_rchigh"
   process = "ff"
   vdd = 1.98
   temp = 105
   res = "high"
   cap = "high"
   params = {vrefh = 0.81, vrefl = 0.10}

The commands were
``signoff sim signoff/arrsteer.toml BENCH --corner ss_cold``,
``signoff sim signoff/arrsteer.toml BENCH --corner ff_hot --at vdd=1.62``
and ``signoff sim build/cross.toml BENCH --corner ss_rclow`` (or
``ff_rchigh``), each with ``--samples 0`` and its own ``--out``. The
``bias`` and ``cv`` benches sweep temperature themselves, and ``bias`` also
sweeps the supply, so only the process, the passives and the supply of its
loop and transient runs change there. ``dac``, ``buf`` and ``cv`` contain no
bias cell and were run on the first cut. The results on the schematic are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold
     - ff_hot, 1.62 V
     - ss, res/cap low
     - ff, res/cap high
   * - dac: INL / DNL (LSB)
     - 0.080 / 0.049
     - 0.108 / 0.061
     - 0.107 / 0.066
     - 0.080 / 0.046
   * - dac: ladder current (uA)
     - 15.2
     - 18.4
     - 20.2
     - 13.8
   * - dac: Ron / (R/200)
     - 0.73
     - 0.72
     - 0.97
     - 0.45
   * - buf: error at 0.80 / 0.10 V (mV)
     - 0.12 / 0.21
     - 0.05 / 1.19
     - 0.12 / 0.21
     - 0.05 / 0.78
   * - buf: PM (deg) / UGBW (MHz)
     - 104.6 / 3.76
     - 93.3 / 2.87
     - 97.0 / 4.46
     - 99.3 / 2.63
   * - buf: settling (us)
     - 0.99
     - 0.66
     - 0.62
     - 1.06
   * - cv: ratio at -40 / 27 / 105 C
     - 4.43 / 4.39 / 4.14
     - 5.00 / 4.86 / 4.64
     - 4.43 / 4.39 / 4.14
     - 5.00 / 4.86 / 4.64
   * - bias: span error, first lever only (%)
     - 2.82
     - 2.61
     - 6.29
     - 5.06
   * - bias: span error, final (%)
     - 2.41
     - 2.83
     - 3.20
     - 3.10
   * - bias: tracking drift, final (mV)
     - 2.82
     - 4.86
     - 7.46
     - 2.84
   * - stb: pm_min_deg, final
     - 79.2
     - 76.9
     - 78.3
     - 78.2
   * - settle: t_settle_us, final
     - 1.33
     - 0.69
     - 0.83
     - 1.05

The DAC ladder current reaches 20.2 uA at ss with res low, against a
budget of 20 uA that holds at typical, so the DAC was left as it is.

The span error is the one figure that misses at a crossing. It was 6.29 %
at ss with res and cap low and 5.06 % at ff with res and cap high after the
first lever, which is why the second was made. It was then 3.20 % and
3.10 %, and after the beta multiplier's cascode took its gate from NB2
(section 11.2) it is 2.97 % at both (``bias``, schematic, run folders
``build/crossings/xb_ss_rclow`` and ``build/crossings/xb_ff_rchigh``), inside the row
by 0.03 %. With the reference current following 1/R, what remains is the spread of the
nfet threshold, which moves the zero of I2 (up at ss, down at ff), and the
res corner no longer offsets it. A CTAT term with a smaller process spread
than VGS would be needed to close it. The row to add is
``span_scaling_rc``, ``bias.span_err_max_pct`` at most 3 % at the two
swapped corners (open). The tracking drift at ss with res low, 7.46 mV, is
also far over the 3 mV budget, because the replica current follows the
resistor corner while the C-V centre does not.

4.3 Planted circuit fault
-------------------------

``tests/faults/buf_no_miller.patch`` leaves out the control buffer's Miller
capacitor (XCC). Its entry is the following.

.. code-block:: toml

   [[fault]]
   patch = "tests/faults/buf_no_miller.patch"
   fails = "spec:stability"

It was checked by hand on two copies of the tracked files in ``build/``, one
patched with ``patch -p1`` and one clean, with
``signoff sim signoff/arrsteer.toml stb --corner CORNER --samples 0`` in
each. The results on the schematic are given in the following table.

.. list-table::
   :header-rows: 1

   * - pm_min_deg
     - tt
     - ss_cold
     - ff_hot
   * - clean copy
     - 77.5
     - 79.2
     - 77.0
   * - patched copy
     - 35.4
     - 37.9
     - 31.1

The entry is in ``signoff/arrsteer.toml``, and ``signoff run`` checks it
with the stability row at every corner (section 2.1).

4.4 Planted DAC fault
---------------------

``tests/faults/dac_unit_length.patch`` makes a slip in the control DAC.
The ladder's last series resistor, XS4 (N4 to VOUT), is placed as a bare
``sky130_fd_pr__res_high_po`` with ``L=212`` typed for the unit's 122 um,
so it is about 1.7 R while every other resistor of the ladder is the unit.
The lower five bits then reach VOUT through too high a resistance and the
MSB is over-weighted. The step from code 31 to 32 becomes about 11 LSB
instead of 1 and every other step about 0.84 LSB, so the endpoint INL is
about 4.9 LSB at codes 31 and 32. Its entry is the following.

.. code-block:: toml

   [[fault]]
   name  = "dac_unit_length"
   patch = "tests/faults/dac_unit_length.patch"
   fails = "spec:dac_inl"

The fault is caught by the own row ``dac_inl``, which holds
``dac.inl_max_lsb`` to the architecture's DAC budget of 0.5 LSB at every
corner.

.. code-block:: toml

   [[spec]]
   name  = "dac_inl"
   figure = "dac.inl_max_lsb"
   max   = 0.5
   unit  = "LSB"

The DAC and trim figures were run by hand, on the worktree and on a copy of
it in ``build/copy`` patched with ``patch -p1``. The DAC figures come from
``signoff sim signoff/arrsteer.toml dac --corner CORNER --out build/NAME``
(schematic, no mismatch samples) and are given in the following table.

.. list-table::
   :header-rows: 1

   * - dac
     - tt
     - ss_cold
     - ff_hot
   * - inl_max_lsb, clean
     - 0.095
     - 0.080
     - 0.106
   * - inl_max_lsb, patched
     - 4.877
     - 4.852
     - 4.882
   * - dnl_max_lsb, clean
     - 0.055
     - 0.049
     - 0.061
   * - dnl_max_lsb, patched
     - 9.67
     - 9.66
     - 9.67

Ten mismatch samples of the clean DAC at tt
(``signoff sim signoff/arrsteer.toml dac --corner tt --samples 10 --out
build/dac_tt_mc``, schematic) gave an INL of 0.088 to 0.119 LSB and a DNL of
0.053 to 0.138 LSB, so the row keeps its margin under mismatch. The row itself
has no samples key and is judged on the plain corner runs.

The slip also moves the trim. The trim figures come from
``signoff sim signoff/arrsteer.toml trim --corner tt --out build/NAME``
(loads extracted, the other blocks schematic, no mismatch samples) and are
given in the following table. The fit on the measured codes cannot follow a
step of about 11 LSB at mid-scale, so the error after trim rises at 27 C, 1.8 V as
well as at the four ends, and the binding row ``trim_rms`` (at most 6 deg)
fails too.

.. list-table::
   :header-rows: 1

   * - trim at tt (deg)
     - clean
     - patched
   * - rms_27c_180_deg
     - 1.18
     - 14.41
   * - rms_m40_162_deg
     - 1.73
     - 13.89
   * - rms_105_162_deg
     - 1.85
     - 15.25
   * - rms_m40_198_deg
     - 4.61
     - 12.57
   * - rms_105_198_deg
     - 1.12
     - 14.75
   * - rms_worst_deg
     - 4.61
     - 15.25

Both runs chose centring state 3. The clean value equals the 4.61 deg of
the last CI run. The ss_cold and ff_hot trim benches were not run with the
patch.

The ``--only`` option of ``signoff run`` selects checks and groups, not a
single fault (``--only faults:dac_unit_length`` is refused). ``signoff run
signoff/arrsteer.toml --only faults`` first reruns every row as its clean
reference, which had not finished after 90 minutes and was stopped, so the
entry is checked by the whole sign-off run (section 2.1).

The slip moves the model's figures. The ``model`` bench on a copy patched
in the same way (``signoff sim signoff/arrsteer.toml model --corner tt``,
loads extracted, other blocks schematic) is given in the following table
against the sign-off run of the clean design.

.. list-table::
   :header-rows: 1

   * - model at tt
     - clean
     - patched
   * - model_inl_max_lsb (bit-weight INL)
     - 0.02
     - 4.83
   * - model_trim_rms_deg
     - 2.96
     - 15.20
   * - trim_yield
     - 0.515
     - 0.000
   * - agree_deg
     - 0.21
     - 0.18

The model takes the DAC from its own simulation of the patched cell, so it
follows the fault and still agrees with the transistors, and its trim
error matches the ``trim`` bench's 15.25 deg with the patch.

4.5 VRET drift under mismatch
-----------------------------

The trim at 27 C, 1.8 V takes out each part's VRET centre, but not its
change with temperature and supply. The ``bias`` bench prints that change
as ``track_drift_<T>_<VDD>_mv``; over 20 mismatch samples at tt its sigma
was 3.8 to 4.4 mV at the four ends, against the 3 mV tracking budget.

4.5.1 Method
~~~~~~~~~~~~

The samples were run with a scratch configuration under ``build/work/``
(not committed) that includes ``signoff/arrsteer.toml`` and adds one row
on ``bias.track_drift_max_mv`` with ``samples = 20``, as
``signoff sim build/work/bias_mc.toml bias --corner CORNER --samples 20 -j 3``;
the sigma at each end was read from the 20 logs. In the kit's models that
signoff includes, the mismatch of a MOS is a threshold shift alone
(``delvto``, sigma A / sqrt(W L), with A = 3.36 mV um for nfet_01v8,
5.86 for pfet_01v8 and 10.9 for pfet_01v8_lvt), and that of a
res_high_po is its sheet resistance (2.06 % um). There is no current-factor
mismatch.

The devices that set the drift were found by a per-device sensitivity: in
a one-instance copy of the bench's main instance (VCTL = VMID, the five
conditions 27 C 1.8 V and the four ends), each MOS in turn got a gate
source of plus and minus its own kit sigma, and each resistor its length
changed by its sigma. The root sum of squares over the devices gave 3.84,
3.86, 4.59 and 4.65 mV at -40 C 1.62 V, -40 C 1.98 V, 105 C 1.62 V and
105 C 1.98 V, against 3.79, 3.80, 4.36 and 4.41 mV from the 20 samples.
The same copy run with the kit's mismatch on and seeds 1 to 20 gives the
bench's samples exactly (the bias instance draws first in both), so it
was used for each step below. The groups are given in the following
table (mV, tt).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Devices
     - VRET at 27 C, sigma
     - Drift to -40 C, 1.62 V
     - Drift to 105 C, 1.98 V
     - Same, final cell
   * - XMG3, XMG4, XMG7, XMG8 (translinear loop)
     - 3.63
     - 2.67
     - 3.46
     - 1.14
   * - XMG5, XMG6 (V-to-I current sources)
     - 2.53
     - 2.09
     - 2.41
     - 0.74
   * - XMG9, XMG10 (output mirror)
     - 1.52
     - 1.25
     - 1.44
     - 0.73
   * - XMG1, XMG2 (V-to-I inputs)
     - 1.37
     - 1.11
     - 1.31
     - 0.54
   * - every other device (reference, replica, follower, driver)
     - 14.80
     - 0.68
     - 0.24
     - 0.29

The replica, the follower and the driver set most of the 27 C offset, but
their offsets hardly change with temperature, so the trim takes them out.
The drift is the g(T) stage's: its input-referred offset Vos puts g x Vos
on VRET, and g runs from 0.45 at -40 C to 0 at 105 C. The translinear
loop, the current sources and the mirror refer their threshold mismatch to
the input about ten times magnified, because the V-to-I stage's full
scale, 1.9 uA x 300 kohm, is compared with n kT/q in the loop. Each
device's drift at 105 C is very nearly minus its 27 C offset, as g x Vos
with g going to zero predicts.

4.5.2 Steps
~~~~~~~~~~~

Each step is given in the following table with the sigma of the drift at
the four ends (tt, seeds 1 to 20, the one-instance copy, which equals
the bench). XRF was set again at each step for g = 0.2463 at tt, 27 C,
1.8 V, the first cut's value, and the span error is the bench's
``span_err_max_pct`` at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 44 24 18 14

   * - Step
     - Drift sigma (mV), -40/1.62, -40/1.98, 105/1.62, 105/1.98
     - Span error (%), tt, ss_cold, ff_hot
     - VRET step, ss_cold, -40 C (us)
   * - First cut
     - 3.79, 3.80, 4.37, 4.42
     - 1.20, 2.42, 2.83
     - 1.29
   * - Loop W 80, inputs W 32, sources L 4 W 12, mirror W 40
     - 1.88, 1.77, 2.14, 2.17
     - 3.94, 2.84, 5.02
     -
   * - Sources L 6 W 18, mirror back to W 20 L 4 with 430 kohm in each source
     - 1.41, 1.50, 1.57, 1.58
     - 4.09, 3.07, 5.13
     -
   * - Loop W 160, inputs W 48
     - 1.14, 1.19, 1.27, 1.28
     - 4.55, 3.50, 5.63
     -
   * - Loop W 140 : 205 (ratio 1.45)
     - 1.29, 1.33, 1.27, 1.28
     - 1.17, 2.35, 2.03
     - 1.54
   * - Mirror W 10 L 2 with its 430 kohm (final)
     - 1.31, 1.33, 1.41, 1.42
     - 1.17, 2.35, 2.03
     - 1.35

Larger loop devices moved the span error at -40 C. The tail XMG11 sits at
the edge of triode at -40 C (its drain GT is 35 mV there), and that trims
the cold end of g(T); wider loop devices in deeper weak inversion lowered
GT and g at -40 C. Making XMG7, XMG8 wider than XMG3, XMG4 raises GT by
n kT/q ln(ratio): a ratio of 2 gave -2.7 % at -40 C and a ratio of 4 gave
-6.9 %, and 1.45 restores the first cut's shape. The larger devices then
slowed the VRET step at ss_cold, -40 C by 0.25 us: 0.16 us of it came
from the mirror of W 20 L 4 with its resistors (a plain W 40 L 4 mirror
was as slow), 0.09 us from the loop. The mirror became a small W 10 L 2
pair, whose mismatch the 430 kohm degeneration (0.10 V at 27 C, 0.15 V at
-40 C) still holds down.

Two other arrangements were tried and left. A smaller degeneration of the
V-to-I stage (XRS 160 or 213 um, with XRF set again) would shrink every
magnified term at once, but it changed the shape of g(T) and put the span
error at 6 to 8 % at -40 C. A resistor of 600 um in the mirror put the span
error at 3.1 to 3.5 % through headroom at -40 C, 1.62 V.

4.5.3 Results
~~~~~~~~~~~~~

The final cell's drift over 20 mismatch samples of the ``bias`` bench
(``signoff sim build/work/bias_mc.toml bias --corner CORNER --samples 20``,
schematic) is given in the following table, in mV. The first cut's
figures at ss_cold and ff_hot come from the one-instance copy.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Drift sigma (mV)
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 105 C, 1.62 V
     - 105 C, 1.98 V
   * - tt, first cut
     - 3.79
     - 3.80
     - 4.36
     - 4.41
   * - tt, final
     - 1.33
     - 1.35
     - 1.41
     - 1.42
   * - ss_cold, first cut
     - 3.72
     - 3.72
     - 4.47
     - 4.53
   * - ss_cold, final
     - 1.31
     - 1.34
     - 1.46
     - 1.46
   * - ff_hot, first cut
     - 3.88
     - 3.86
     - 4.42
     - 4.48
   * - ff_hot, final
     - 1.40
     - 1.39
     - 1.67
     - 1.71

The other figures of the block on the final cell, nominal (no mismatch),
loads extracted for settle, are given in the following table, with the
first cut's in brackets.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - bias: span_err_max_pct (%)
     - 1.17 (1.20)
     - 2.35 (2.41)
     - 2.03 (2.83)
   * - bias: VRET - VMID less the C-V centre, 27 C, 1.8 V (mV)
     - 28.53 (28.42)
     - 23.10 (22.99)
     - 35.71 (35.61)
   * - bias: largest change of that centre at any of the 24 conditions (mV)
     - 0.14
     - 0.14
     - 0.14
   * - bias: VRET headroom, -40 C, 1.62 V (V)
     - 0.41 (0.41)
     - 0.40 (0.39)
     - 0.43 (0.43)
   * - bias: VRET step settling, worst of 27, -40, 105 C (us)
     - 1.15 (1.09)
     - 1.35 (1.29)
     - 0.99 (0.95)
   * - settle: t_settle_us
     - 0.86 (0.89)
     - 1.45 (1.38)
     - 0.69 (0.73)
   * - stb: pm_min_deg
     - 79.5 (78.1)
     - 80.5 (79.2)
     - 79.1 (77.6)
   * - startup: t_start_us
     - 1.78 (2.01)
     - 3.04 (3.22)
     - 1.25 (1.47)
   * - idd: total_ua (row at tt only)
     - 162.1 (162.5)
     -
     -

At the swapped passive corners of section 4.2 the span error was 3.07 %
(ss, res and cap low) and 3.13 % (ff, res and cap high), against 3.20 and
3.10 % before, and is 2.97 % at both since the change of section 11.2. The span factor's own spread under mismatch is set by the
I2 cell (XMP2, XMT1, XMT3 first) and moved little: the same sensitivity
gives a sigma of g at 27 C of 0.0400 before and 0.0415 now, and 60 paired
seeds of the one-instance copy (the new resistors drawn last, so that
every other device gets the same draw) gave 0.042 and 0.044, with the
worst span error of a sample at 4.8 and 5.1 % on average. No row judges
the span under mismatch; the 20 bench samples reach 15 % at worst.

The ``trim`` bench at tt on the final cell (nominal, loads extracted)
gives 1.19, 1.32, 1.92, 3.55 and 1.39 deg RMS at 27 C 1.8 V, -40 C 1.62 V,
105 C 1.62 V, -40 C 1.98 V and 105 C 1.98 V, worst 3.55 deg against 4.61
deg before, in centring state 3 as before.

The ``model`` bench at tt on the final cell
(``signoff sim signoff/arrsteer.toml model --corner tt -j 1``) gives the
following, against the sign-off run of the first cut in brackets:
trim_yield 0.440 (0.515), trim_yield_vret_only 0.440 (0.515),
trim_yield_dac_only 0.855 (0.740), trim_yield_buffer_only 0.495 (0.575),
trim_yield_varactors_only 0.925 (0.785), model_trim_rms_deg 3.26 (2.96)
and agree_deg 0.36 (0.21). Its VR0 spread from ``control_mismatch.sp`` is
13.1 mV at 27 C (13.3) and 1.1 to 1.5 mV for the change to an end (3.6 to
4.5). The yield did not rise, for two reasons that a one-off replay of
both finished runs (the product's trim on each model, 200 draws, with
chosen parameters of the spread kept) shows:

* The model's nominal trim error rose from 2.96 to 3.26 deg (the near-tie
  of section 6.3), closer to the 4 deg of the yield, while the ``trim``
  bench on the transistors fell from 4.61 to 3.55 deg.
* With the VR0 spread alone, its drift to the ends alone gives a yield of
  0.795 before and 0.970 now, but its 27 C offset alone (the same offset
  at every condition) gives 0.610 and 0.535: the trim does not take out a
  13 mV offset of the centre in the model, because it moves the C-V
  transition against the codes and the curve's own change with
  temperature differs there. The span factor g, in the same group, gave
  0.695 and 0.420 alone; its spread is nearly the same by sensitivity
  (above), and the model's 20 samples of it are a different draw.

The next lever on the yield is therefore the 27 C offset of VR0, 14.8 mV
sigma by sensitivity, set by the replica current source XMP4 (7.2 mV),
the follower pair XMF1, XMF2 (6.3 mV each), its mirror XMF4 and the sink
XMK (5.7 and 5.8 mV) and the tail XMP5, XMP5B (2.9 mV each), each of
them 4 square micrometres of gate.

4.5.4 Follower and replica
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two changes followed. The replica XMR was still at the first varactor's
L of 0.5 um when the loads moved to 0.55 um (section 5.5), and at
L = 0.55 um the varactor's C-V centre sits 11.7 mV lower at 27 C and
7.2 mV lower at -40 C (``cv`` copy at tt). XMR is now L = 0.55 um at the
same W/L (W = 66 um), and the ``bias``, ``cv`` and ``startup`` benches
use the new unit. Then the five small devices that set the 27 C offset
were enlarged: the follower pair XMF1, XMF2 from W = 4 to 16 um (L = 1),
and the replica source XMP4, the tail XMP5, XMP5B, the diodes XMF3,
XMF4 and the sink XMK from L = 2, W = 2 to L = 4, W = 4. The ``model``
bench at tt (``signoff sim signoff/arrsteer.toml model --corner tt``,
loads extracted, after the trim rule of section 6.7) gives the
following for each step.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - VR0 sigma, 27 C
     - VR0 drift sigma, worst end
     - trim_yield
     - yield_6deg
   * - g(T) stage of 4.5.2, XMR at L = 0.55 um
     - 13.1 mV
     - 1.54 mV
     - 0.575
     - 0.935
   * - and the larger follower, replica source and sink
     - 6.2 mV
     - 1.55 mV
     - 0.670
     - 0.980

The larger follower moved the nominal VRET centre by 4.5 mV (``bias`` at
tt, track_err_27c_1v80_mv 31.97 against 36.44 mV), which is well inside
the part-to-part spread that the trim already takes. Its loop margin is
96 to 98 deg at tt and the start-up at ss_cold is 2.99 us (``stb`` and
``startup`` at ss_cold before the sign-off run).

4.6 VRET against supply and temperature
---------------------------------------

The trim at 27 C, 1.8 V left its worst end at -40 C, 1.98 V at every
corner (3.86, 3.38 and 3.00 deg at tt, ss_cold and ff_hot), and VRET's
tracking moved with the supply by 9.5 mV/V at 27 C and 14 mV/V at
-40 C. Two causes were found and each was removed in the cell: the
driver's pair saw VDD on one side only, and the replica set VRET a
constant 35 mV above the C-V centre, which the span scaling turned into
a drift of the transition. The ``bias`` bench now also prints
``track_supply_max_mv_per_v``, the largest change of the tracking error
between 1.62 and 1.98 V divided by 0.36 V at any of its temperatures,
and ``track_end_max_mv``, the largest tracking drift at the four ends
(``arrsteer.tracking``, run by the bench's post script).

4.6.1 Split at -40 C
~~~~~~~~~~~~~~~~~~~~

A copy of the ``trim`` deck at tt (not committed) replayed the trim's
table and state at -40 C, with one block, or one group of the bias cell,
fed from its own 1.62 V source and the rest from 1.98 V. In the bias
cell the pfet gates on PB were moved with their group's supply by an
ideal source, so that only the drain voltages, and the body of the lvt
pair XMG1, XMG2, saw the split. The runs are given in the following
table: the RMS error of the eleven states, the error of each state
(deg, state 0 to 10) and VRET - VMID at code 30.

.. list-table::
   :header-rows: 1
   :widths: 22 8 50 10

   * - At 1.62 V (the rest at 1.98 V)
     - RMS
     - State errors, 0 to 10
     - VRET - VMID (mV)
   * - every block (plain 1.62 V run)
     - 2.11
     - 0, -1.63, -3.10, -0.83, -2.96, -4.56, 1.28, -1.59, -1.42, 0.62, -0.22
     - 589.91
   * - none (plain 1.98 V run)
     - 3.86
     - 0, -2.46, -4.69, -3.18, -5.72, -7.62, -1.79, -4.38, -3.49, -0.15, 0.50
     - 594.83
   * - bias cell
     - 2.18
     - 0, -1.70, -3.22, -0.99, -3.08, -4.68, 1.20, -1.65, -1.44, 0.67, -0.14
     - 589.92
   * - buffer
     - 3.86
     - 0, -2.46, -4.69, -3.18, -5.72, -7.61, -1.79, -4.38, -3.49, -0.15, 0.50
     - 594.83
   * - DAC and code inputs
     - 3.88
     - 0, -2.46, -4.70, -3.18, -5.77, -7.67, -1.84, -4.42, -3.51, -0.16, 0.51
     - 594.82
   * - hybrid bank and centring inputs
     - 3.75
     - 0, -2.39, -4.57, -3.02, -5.53, -7.43, -1.64, -4.27, -3.44, -0.18, 0.41
     - 594.83
   * - beta multiplier and start-up
     - 3.99
     - 0, -2.45, -4.71, -3.24, -5.83, -7.80, -2.06, -4.70, -3.86, -0.51, 0.20
     - 594.64
   * - replica source and follower tail
     - 3.81
     - 0, -2.43, -4.65, -3.12, -5.64, -7.54, -1.71, -4.32, -3.46, -0.15, 0.45
     - 594.66
   * - g(T) stage and I2 cell
     - 3.51
     - 0, -2.50, -4.68, -3.01, -5.36, -7.04, -0.89, -3.29, -2.25, 1.10, 1.52
     - 595.54
   * - VRET driver loads
     - 2.45
     - 0, -1.69, -3.26, -1.17, -3.41, -5.16, 0.49, -2.49, -2.37, -0.23, -0.85
     - 589.53
   * - buffer bias source XMP3
     - 3.86
     - 0, -2.46, -4.69, -3.18, -5.72, -7.62, -1.79, -4.38, -3.49, -0.15, 0.50
     - 594.83

The driver's loads carry the whole supply effect on VRET (-5.30 mV of
-4.92 mV). The varactors' C-V sees VDD only through VRET and VCTL, and
VCTL moved by 0.03 mV. In a DC copy of the ``bias`` bench, holding the
drain of XMD1 at a fixed voltage took the supply slope at VCTL = VMID
from 13.9 to 0.3 mV/V at -40 C and from 9.6 to 1.0 mV/V at 27 C, while
an ideal cascode that gave XMD4 the VDS of XMD3 moved it only to
12.8 mV/V. The pair's drain DD follows VDD and XMD2's drain is VRET, and
at -40 C, 1.62 V XMD1 had only 0.09 V of VDS.

With the supply effect removed (attempt 1 below) the error at -40 C
stayed at both supplies (2.78 and 3.38 deg at tt), with every state
below its target. The replica put VRET - VMID 34.5 mV above the C-V
centre at 27 C and by the same amount at every temperature. Because the
span is scaled about VMID, the varactors reach their centre at VCTL =
VMID + offset / (1 - g + h), and 1 - g + h is proportional to absolute
temperature, so the transition sits 37 mV above VMID at 27 C and 47 mV
at -40 C, about one LSB apart. An ideal -35 mV source in series with
VRET in a copy of the ``trim`` deck gave 1.43, 1.43, 1.41, 1.71 and
1.52 deg (27 C 1.8 V, -40 C 1.62 V, 105 C 1.62 V, -40 C 1.98 V,
105 C 1.98 V) at tt.

4.6.2 Attempts
~~~~~~~~~~~~~~

Each attempt is given in the following table. The ``trim`` figures are
with the loads extracted and the control blocks as schematics, and the
``bias`` figures on the schematic, with
``signoff sim signoff/arrsteer.toml BENCH --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Change and reason
     - Cost
   * - 1, driver cascodes
     - XMD1C, XMD2C (nfet_01v8_lvt, L 0.5, W 20) cascode the pair, with
       their gates on VREP so that both drains sit one lvt VGS below it.
       The loads become pfet_01v8_lvt with a self-biased cascode (XMD3C,
       XMD4C, L 1, W 40, and XRD, 20 kohm), which makes room for the
       cascodes at 1.62 V, -40 C and gives XMD3 and XMD4 equal VDS.
     - 100 um2 of gate and one resistor; no current; VRET loop margin
       about 3 deg lower (``bias`` 74 to 76 deg); ``settle`` at ss_cold
       1.45 to 1.49 us.
   * - 2, replica geometry
     - XMR from L 0.55, W 66 (5.5 um fingers) to L 1, W 120 in 184
       fingers of 0.65 um, at the same current per square. Its VGS is
       23 mV lower at every temperature and corner (within 1.5 mV), so
       VRET sits 11.9 mV above the C-V centre at tt instead of 34.5 mV.
       A longer L alone (5.5 um fingers) gave 18 mV with a slope at
       ss_cold, and a mismatched driver pair gave an offset that moved
       with temperature.
     - 84 um2 more gate; no current; ``settle`` at ss_cold 1.50 us;
       ``startup`` at ff_hot 1.24 to 1.73 us.
   * - 3, follower and replica area (not taken)
     - On top of attempt 2, XMP4, XMP5, XMP5B, XMF3, XMF4 and XMK from
       L 4, W 4 to L 8, W 8, and the pair XMF1, XMF2 from W 16 to W 64,
       to cut the 27 C spread of VR0 by the square root of the area.
     - About 380 um2 more gate; no current. In the ``model`` bench at tt
       VR0's sigma fell from 6.55 to 3.82 mV, but trim_yield_vret_only
       rose only from 0.850 to 0.875, because the drift of 1.56 mV sigma
       to the ends did not change.

The figures of each step are given in the following table, as tt /
ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - Attempt 1
     - Attempt 2
   * - trim: rms_worst_deg
     - 3.86 / 3.38 / 3.00
     - 3.38 / 3.49 / 3.80
     - 1.75 / 2.26 / 2.21
   * - bias: track_supply_max_mv_per_v
     - 13.93 / 14.90 / 13.44
     - 2.54 / 2.63 / 2.58
     - 2.50 / 2.60 / 2.51
   * - bias: track_end_max_mv
     - 3.88 / 3.15 / 5.22
     - 0.93 / 2.06 / 2.87
     - 0.79 / 2.03 / 2.75
   * - bias: span_err_max_pct
     - 1.19 / 2.25 / 2.32
     - 1.20 / 2.48 / 1.91
     - 1.20 / 2.47 / 1.91
   * - bias: track_err_27c_1v80_mv
     - 31.96 / 26.53 / 39.30
     - 34.52 / 29.11 / 41.87
     - 11.90 / 7.82 / 18.10
   * - settle: t_settle_us
     - not run
     - 0.89 / 1.49 / 0.70
     - 0.90 / 1.50 / 0.70
   * - stb: pm_min_deg
     - not run
     - 76.1 / 77.4 / 74.9
     - 76.4 / 77.7 / 75.3
   * - startup: t_start_us
     - not run
     - 1.80 / 2.82 / 1.24
     - 1.75 / 2.87 / 1.73
   * - idd: total_ua (tt)
     - not run
     - 161.9
     - 161.9

The ``model`` bench (``signoff sim signoff/arrsteer.toml model --corner
CORNER -j 1``, loads extracted) on attempt 2 gives trim_yield_vret_only
0.850, 0.925 and 0.795 at tt, ss_cold and ff_hot, against 0.705 at tt
before, with a VR0 sigma of 6.5 to 6.6 mV at 27 C and 1.57 to 1.61 mV
of drift to the ends. trim_yield is 0.865, 0.935 and 0.800 and
yield_6deg 0.995, 0.995 and 0.990.

4.6.3 Open items
~~~~~~~~~~~~~~~~

``track_end_max_mv`` is 2.03 mV at ss_cold and 2.75 mV at ff_hot against
2 mV. At 27 C the replica's offset from the C-V centre differs by
corner (7.8, 11.9 and 18.1 mV at ss_cold, tt and ff_hot), because the
replica current scales as 1/R with the res_high_po corner while the
varactor does not see it. In weak inversion that part of the offset is
proportional to absolute temperature, so it drifts by about a quarter
of itself to either end, with opposite signs at ss_cold and ff_hot.
The rest of ``track_supply_max_mv_per_v`` (2.5 mV/V, at 105 C) is
outside the driver: an ideal driver leaves 2.0 mV/V there.

The VRET driver's own mismatch still gives 0.85 of the model's draws
within 4 deg at tt against 0.98. A constant VR0 offset of a part is
turned into drift by the same 1 / (1 - g + h) as the nominal offset, so
a scaling about the replica's own level, or a smaller VR0 spread, is
still needed.

After attempt 2 the model's control decks fell back to true gmin
stepping at 6, 34 and 2 points (tt, ss_cold, ff_hot), because their
guess of VRET was 20 mV off and the driver's new load gates had none.
With the guess of section 11.2 updated and DD and DG guessed, the
``model`` bench counts 0, 1 and 2 fallbacks (tt, ss_cold, ff_hot),
against 0, 1 and 1 before: one point in the mismatch deck of seed 13 at
ss_cold, one in that of seed 12 at ff_hot and one in the nominal control
deck at ff_hot (-40 C, 1.62 V, code 51). The
``stb`` bench at ss_cold fell back once at its operating point; it now
takes the bias copies' guess from ``benches/nodesets_stb.inc``, which
``benches/nodesets.py`` writes with the other nodesets.

The trim's measurement codes were kept. Made again from the new typical
curve (``benches/trim_codes.py``) they move by one code at seven of the
sixteen points, which put the ``trim`` bench at ss_cold at 2.61 deg and
left the ``trim16`` bench without its step codes 21 and 41.

The span cell and beta multiplier of section 13.2 are the fourth step.
They brought the VRET driver's mismatch alone to 1.000, 1.000 and 0.990
of the model's draws within 4 deg and the nominal ``trim`` error to 1.44,
1.84 and 1.69 deg (tt, ss_cold, ff_hot, ``build/check/``), but the single
copies of PB now run 2.6 % high at -40 C, and ``track_end_max_mv`` rose
to 1.35, 2.68 and 3.09 mV. The trim rows, which judge the phase error
that this drift causes, hold with margin, so the change was kept and the
vret_centre row stands in the pending list.

5 Drawn loads
=============

5.1 Layout
----------

The two reflection loads are drawn by ``layout/loads.py`` with klayout.db and
written to ``build/gds/arrsteer_loads.gds``, which is not committed. Load A is
drawn once in the cell ``arrsteer_loads_side``, left of the axis x = 0, and
placed twice in ``arrsteer_loads``, once as drawn and once mirrored about the
axis. Every device of load B is therefore the mirror twin of its load A device
at the same distance from the axis, with the same orientation, order and
routing, and every RF port wire has the same length and width on both sides.
The ports are labelled on metal in the top cell. The cell measures
320.40 x 100.00 um (32,040 um2, the ``arrsteer_loads.area_um2`` figure of
``signoff run``). A picture of the layout is in ``doc/layout.png``, made by
``python3 layout/plot.py``.

Each load is placed as follows, from the axis outwards.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Placement
   * - Bias resistors
     - Two res_high_po, 0.35 x 42 um, upright beside the axis. Their VCTL
       heads are joined across the axis by one met1 bar.
   * - DC block
     - cap_mim_m3_1, 33.5 x 33.5 um. The bottom plate (met3) is PA and the
       top plate (met4) is joined to the A1 resistor head by a met1 to met4 stack.
   * - Varactors
     - Three arrays of 46 fingers (W = 5 um, L = 0.55 um) stacked on shared
       tap strips: two at A2V below, one at A1V on top. Every gate is
       contacted at both ends, a dummy poly finger tied to VRET is placed at
       each end of every array, and each array sits in its own p+ tap ring.
       Source-drain strips are joined by a met2 sheet over the array, and
       their met1 stops 1 um short of each diffusion end (section 5.5).
   * - VRET bypass
     - Three 50 x 50 um cap_mim_m3_1 in a row above the load, on one met3
       sheet (VSS) shared by both loads, top plates bridged in met4 (VRET).
       VRET and VSS reach the varactors through two met2 spines beside the
       varactor stack.

The port layers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Layer
     - Place
   * - PA, PB
     - met3
     - DC block bottom plate, lower edge
   * - A1, B1
     - met4
     - DC block top-plate strap at the resistor head
   * - A2, B2
     - met1
     - lower head of the second bias resistor
   * - A1V, B1V
     - met2
     - top varactor array
   * - A2V, B2V
     - met2
     - bar joining the two lower arrays
   * - VCTL
     - met1
     - resistor head bar across the axis
   * - VRET
     - met4
     - bypass top plates
   * - VSS
     - met3
     - bypass bottom-plate sheet

All sizes stand at the top of the script as parameters, so a change of the
DC block or bypass size in ``cells/arrsteer_loads.spice`` is followed by
editing the matching parameter and rerunning the script.

5.2 Build and checks
--------------------

The GDS is built from the project root by ``make layout``
(``python3 layout/loads.py``). ``make extract`` then runs Magic through
``signoff extract layout/extract.toml`` and writes the project's extracted
netlist with ``layout/junctions.py`` (section 5.3).
``signoff/arrsteer_loads.toml`` lists ``arrsteer_loads`` alone with this
layout and that netlist, includes the locked
``signoff/arrsteer_loads.limits.toml``, and holds the ``sp`` bench of its
phase_range row, the ``cv`` bench and one layout fault. The results of
``signoff run signoff/arrsteer_loads.toml`` are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - drc
     - no violation (KLayout deck and Magic's full rules)
   * - lvs
     - 312 devices and 13 ports match
   * - pex
     - the project's netlist matches and holds Magic's capacitance
   * - spec, phase_range (extracted)
     - 252.4 deg at tt, 242.1 at ss_cold, 262.9 at ff_hot (limit 240)
   * - faults
     - ``split_a2v`` caught by lvs

The planted fault, ``tests/faults/split_a2v.patch``, shortens the met2 bar
that joins the two A2 varactors by one array pitch. A copy of the project
with the patch applied and the script rerun passes DRC and fails LVS, with
A2V and B2V each split into two nets.

5.3 Extraction
--------------

Magic writes one nfet_01v8 per gate finger, W = 5 um, L = 0.5 um, which is
the split that the schematic has. The junctions are not split the same way.
Because source and drain are one net, Magic gives each finger its
drain-side share (AD = 0.725 um2, PD = 5.29 um) and puts the whole net again
on the source of one finger (A1V: AS = 73.95 um2, PS = 539.6 um). The
extracted junction area is then 1.5 times the drawn one, and the kit's body
resistance, a fixed value per instance, puts all of it behind one finger's
body resistor. That finger alone set the varactor's Q (29 to 124 against
343 to 859 for the schematic varactor, ``cv`` at tt) and cost 32 deg of
range at tt.

``layout/junctions.py`` therefore gives each such finger's source the share
that its drain already has, which restores the drawn area and spreads it as
the fingers are drawn, and keeps every other line of Magic's netlist. The
configurations sign off this netlist with their ``extracted`` key, and
signoff checks that it matches the schematic and holds Magic's capacitance.
The two end fingers of each array keep their whole end strip on both sides,
which counts 0.7 um2 twice per array.

The wiring capacitance per port net, summed from Magic's ``Cw`` elements,
is given in the following table (load B equals load A).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Net
     - Total
     - Main terms
   * - PA
     - 103.9 fF
     - A1 85.5 fF, VSS 18.1 fF
   * - A1
     - 91.6 fF
     - PA 85.5 fF, VSS 5.8 fF
   * - A2
     - 0.6 fF
     -
   * - A1V
     - 34.8 fF
     - VRET 31.5 fF, VSS 2.3 fF
   * - A2V
     - 69.5 fF
     - VRET 63.6 fF, VSS 4.6 fF
   * - VCTL
     - 3.3 fF
     - VSS 3.3 fF
   * - VRET
     - 1700.8 fF
     - VSS 1510.2 fF

The 85.5 fF across the DC block and most of VRET to VSS are met4 over met3
inside the MIMs, which Magic counts as wiring although the capm lies between
them. The A1V and A2V terms to VRET are the source-drain li, met1 and met2
beside and over the gate poly. These were extracted with a 31.47 um DC
block; the 33.5 um block adds to PA-A1 in proportion to its edge.

5.4 Varactor Q, schematic against extracted
-------------------------------------------

``benches/cv.sp`` keeps its unit figures and adds the drawn loads. It
instantiates ``arrsteer_loads`` with bench sources on VCTL (0.45 V) and
VRET, and beside it one schematic ``arrsteer_loads_varactor``. Every RF node
is driven through 1 F and biased through 1 H. signoff removes only the
listed cell from the deck's include of ``cells/arrsteer_loads.spice`` and
keeps the varactor subcircuits, so one run holds the schematic varactor and
the cell as the configuration supplies it. Q and C are printed 0.35 V below
the C-V centre (dep), at the centre (cen) and 0.35 V above it (inv). The
model Q contains no channel resistance. The results of
``signoff sim signoff/arrsteer.toml cv --corner tt --samples 0`` (cell
extracted) are given in the following table. A2V holds two varactors.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Point
     - Q sch 27 C
     - Q A1V 27 C
     - Q A2V 27 C
     - Q sch 105 C
     - Q A1V 105 C
     - Q A2V 105 C
   * - dep
     - 866.7
     - 943.1
     - 938.6
     - 830.4
     - 898.9
     - 895.3
   * - cen
     - 585.9
     - 612.5
     - 611.8
     - 575.2
     - 601.1
     - 600.3
   * - inv
     - 342.2
     - 350.4
     - 350.4
     - 355.3
     - 364.1
     - 364.1

B1V and B2V agree with A1V and A2V within 0.2. The capacitance at A1V at
27 C is 351.9 fF (dep) and 1281.3 fF (inv) extracted, against 315.8 fF and
1245.2 fF for the schematic varactor, the difference being the wiring.

5.5 Range at ss_cold
--------------------

The first drawn loads gave 242.1 deg at ss_cold, 2.1 deg clear of the
specification's 240 deg and 13 deg under the 255 deg budget, and the 20
mismatch samples of the return-loss row at ss_cold gave 237.8 to
246.0 deg (sigma 2.3 deg), 4 of them under 240 deg. The range was raised
in the steps of the following table. Unless a run folder is named, a
figure comes from a reduced copy of the ``sp`` deck (each corner's trim
state held, 17 codes, 3 frequencies, in ``build/work/fast/``), which
reproduced the full bench's baseline within 0.02 deg. Those are design
sweeps, and the kept design was run on the full bench.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 18 18

   * - #
     - Attempt
     - View
     - Range at ss_cold
     - Loss at ff_hot
   * - 0
     - First drawn loads (``sp`` at ss_cold, full bench)
     - extracted
     - 242.1 deg
     - 6.51 dB
   * - 1
     - Diagnostic: the varactor nets' wiring to VRET removed from the
       netlist; the DC block's PA to A1 wiring removed; schematic loads
     - extracted, schematic
     - 251.8, 244.0, 254.2 deg
     -
   * - 2
     - Source-drain met1 held 1 um back from each diffusion end (li carries
       the last micron); met2 sheet moved to met3 tried and dropped
     - extracted caps
     - about +3 deg (204 to 147 fF off the six arrays)
     - no change
   * - 3
     - Varactor L of 0.55, 0.6 and 0.7 um
     - schematic
     - 261.2, 267.9, 276.6 deg
     - 6.81, 7.07 dB, not run
   * - 4
     - L = 0.55 um with 46 fingers and attempt 2 (kept)
     - extracted
     - 253.3 deg
     - 6.77 dB
   * - 5
     - Attempt 4 with a 4.90 nH section coil
     - extracted
     - 255.6 deg
     - 6.87 dB
   * - 6
     - Attempt 4 with a 32.5 um DC block
     - extracted
     - 255.9 deg
     - 6.86 dB
   * - 7
     - Finger width 2.5, 5 and 10 um at L = 0.55 um
     - schematic
     -
     - 6.84 to 6.87 dB
   * - 8
     - A1 at L = 0.5 um, A2 at L = 0.55 um
     - schematic
     - 261.8 deg
     - 6.84 dB

The wiring beside the varactors (32 and 64 fF) was worth 9.7 deg and the
DC block's wiring 1.9 deg. Past the layout's own gain, every lever (the
varactor's L, the section coil, the DC block) trades range at ss_cold for
loss at ff_hot at about 24 to 33 deg per dB, because the ff_hot loss
peaks at code 41 and 2.40 GHz, where the channel resistance of A2 is
highest. Reaching 255 deg would cost about 0.07 dB at ff_hot, and 6.7 dB at
ff_hot about 2 deg of range, so the design stays between the two at
L = 0.55 um (attempt 4). The 255 deg budget is therefore missed by
1.8 deg on the nominal part, and the range holds in every mismatch sample
(section 2). The channel-resistance estimate of the top cell was derived
again for the new unit from a copy of the ``cv`` bench at tt (2.26 ohm
for A1, centre 0.495 V, h 0.188, -1.02 mV/K, ratio 4.91), and the trim's
measurement codes were remade (``make trim-codes``).

Magic counts 96.7 fF of met4 to met3 coupling inside each DC block, where
the MIM's own plate lies between them. That term costs about 1.9 deg at
ss_cold and is kept in the signed-off netlist.

6 Model
=======

6.1 Structure
-------------

The model (``arrsteer/model.py``) gives S21 and S11 at 2.40, 2.45 and
2.50 GHz against code, centring state, supply and temperature. It splits the
path at the varactors, because everything else is linear at the RF and
everything that moves with the code reaches the RF path through the
varactors' bias. The control path gives each code's voltages from three
equations.

.. code-block:: text

   VDAC = V0 + sum_k b_k(code) W_k + r_dac(code)
   VCTL = VDAC + Vos + eps (VDAC - VMID) + r_buf(code)
   VRET = VR0 + g u + kappa u^2 + r_ret(code),      u = VCTL - VMID

The bit weights W_k carry the DAC's INL, Vos and eps the buffer's offset and
gain error, VR0 the replica's centre and g the span scaling. The bit
weights are a least-squares fit over the 64 codes, because the switches'
on-resistance makes the ladder depart slightly from superposition. What
the three equations leave of the control bench's voltages is at most
0.8 mV for the DAC, 0.36 mV for the buffer and 1.9 mV for VRET (at -40 C,
where g is largest), read by a one-off script from the ``model`` run at tt
(schematic control blocks), and the model keeps no per-code table of it. Each varactor net then sees
VSB = VCTL and VGS = VRET - VCTL, less its own threshold shift under
mismatch, and its fingers' two-port admittance (source-drain and gate, body
grounded) is interpolated from a table over VGS, VSB and temperature. The
top cell's channel-resistance estimates are evaluated from the top cell's
own ``.func`` and ``Rest_*`` lines, so the model cannot drift from them.

The passive network is a 13-port admittance matrix with ports at RFIN,
RFOUT, the RF nodes A1..B2, the varactor nets A1V..B2V, VRET and the
hybrid's load ports P2 and P3. The varactors and estimates are stamped into
it and the eleven inner ports are eliminated, which leaves the RFIN-RFOUT
two-port. The network is generated from the simulated netlist: the drawn
loads' extraction with its varactor fingers removed and the top cell with
its estimates and control blocks removed (``arrsteer/netlist.py``), so
every extracted parasitic of the loads is in it. The hybrid's bank switches
are transistors, so the network is simulated at each condition and state.

Between the nine grid conditions (-40, 27 and 105 C by 1.62, 1.8 and
1.98 V) every input is interpolated quadratically.

6.2 Model bench
---------------

The ``model`` bench (``benches/model_bench.py``, a command bench) runs the
following decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the
corner that signoff sets, each in its own folder of the run.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - What it gives
   * - ``benches/model/varactor.sp``
     - two-port .sp of one finger of every kind found in the loads, VGS
       -0.3 to 1.1 V by 20 mV, VSB 0 to 1 V by 0.1 V, at -40, 27 and 105 C
   * - ``benches/model/passive.sp``
     - the 13-port admittance, each port driven in turn by a plain .ac, at
       the nine conditions and eight states
   * - ``benches/model/control.sp``
     - VDAC, VCTL, VRET and VMID of the DAC, buffer and VRET driver wired
       as in the top, every code at the nine conditions
   * - ``benches/model/control_mismatch.sp``
     - the same at code 0, the six single bits and code 63, at 27 C, 1.8 V
       and the four ends, once for each of the seeds 1 to 20 with the
       kit's mismatch on
   * - ``benches/model/varactor_mismatch.sp``
     - C-V of forty fingers and capacitance of twenty DC blocks under
       mismatch, seed 1
   * - ``benches/sp.sp``
     - the transistor path itself, 64 codes, in the state its tester
       measurement chose, for the agreement
   * - ``benches/model/noise.sp``
     - ``.noise`` of the whole macro with the model's phase slopes as
       weights (section 6.5)

The bench prints ``agree_deg``, the largest difference between the model's
and the transistors' S21 phase at 2.45 GHz over the 64 codes in that state,
and ``trim_yield``. It takes about five minutes a corner, and the whole
sign-off of both configurations took 18 min 46 s with it. A finished run
folder can be queried without simulating:
``python3 benches/model_bench.py --from build/signoff/arrsteer/spec/model/tt
STATE TEMP VDD`` prints the model's phase, loss and match at every code.

6.3 Agreement
-------------

The figures of the ``model`` bench in ``signoff run signoff/arrsteer.toml``
(loads extracted, every other block schematic) are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - agree_deg (limit 4 deg at tt)
     - 0.21
     - 0.43
     - 0.38
   * - agree_loss_db
     - 0.003
     - 0.003
     - 0.002
   * - state of the tester and of the model's own trim
     - 3, 3
     - 0, 0
     - 7, 7
   * - model_trim_rms_deg, worst end
     - 2.96
     - 3.08
     - 3.04

At the four ends of tt the model of that run was also compared, by a one-off
script, with the 64-code curves of the ``trim`` run of the same sign-off:
the largest differences are 0.57, 0.50, 0.66 and 0.35 deg at -40 C 1.62 V,
105 C 1.62 V, -40 C 1.98 V and 105 C 1.98 V, at codes 41 to 45, where the
phase is steepest.

The model's worst-end RMS after its own trim at tt, 2.96 deg, is lower than
the ``trim`` bench's 4.61 deg. Both are right. The model's 27 C phases
differ from the transistors' by up to 0.18 deg at the measured codes, and
that is enough for ``choose`` to pick state 0 at code 12 instead of code 0,
with a predicted 27 C error within 0.01 deg of the other table. The table
that starts at code 0 gives 4.78 deg at -40 C, 1.98 V on the model and
4.61 deg on the transistors; the one that starts at code 12 gives 2.96 and
3.19 deg. The error at the ends therefore depends on a near-tie that the
27 C measurement cannot settle. These are figures of the first cut under
the old rule. The rule of section 6.7 settles the tie, and the final
design's agreement is in section 2.

6.4 Trim yield
--------------

The mismatch of each block comes from its own runs in the bench. Each
sample's deviation from the nominal fit is kept at 27 C, 1.8 V and at the
four ends, and a draw takes a normal vector with the samples' covariance
across the five conditions, so that a sample's drift with temperature and
supply is kept. Each varactor net's threshold shift is the finger's sigma
over the square root of its finger count, and each DC block gets its own
capacitance error. The spreads at tt are given in the following table
(``model`` bench of the sign-off run at tt, schematic control blocks and
extracted varactor fingers, read by a one-off script from its logs).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Sigma at 27 C, 1.8 V
     - Sigma of the change to an end
   * - buffer offset Vos
     - 3.7 mV
     - 0.03 to 0.08 mV
   * - VRET centre VR0
     - 13.3 mV
     - 3.6 to 4.5 mV
   * - span factor g
     - 0.033
     - 0.013 to 0.019
   * - DAC MSB weight W5
     - 0.34 mV
     - below 0.01 mV
   * - varactor finger threshold
     - 2.7 mV
     -
   * - DC block capacitance
     - 0.015 %
     -

Each of 200 draws (seed 1) is trimmed with the product's trim on the
model's 27 C, 1.8 V measurement in all eight states, and its worst RMS
error at the four ends is compared with 4 deg. The results of the first
cut, under the trim rule of that time, are given in the following table,
with the yield of each group of mismatch alone (its sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trim_yield, all mismatch
     - 0.515
     - 0.520
     - 0.465
   * - 95th percentile of the worst-end RMS
     - 7.9 deg
     - 7.4 deg
     - 8.5 deg
   * - DAC alone
     - 0.740
     - 0.975
     - 0.950
   * - buffer alone
     - 0.575
     - 0.920
     - 0.475
   * - VRET driver alone
     - 0.515
     - 0.535
     - 0.455
   * - varactors and DC blocks alone
     - 0.785
     - 1.000
     - 1.000

The stretch row (95 %) is missed. The VRET centre drifts by 3.6 to 4.5 mV
(sigma) between 27 C and the ends under mismatch, against the 3 mV tracking
budget, and at about 1.4 deg RMS per mV that alone takes the yield to about
one half at every corner. At tt a second effect adds to it: even the DAC's
0.3 mV of weight spread moves a quarter of the draws from the 3.0 deg table
to the 4.8 deg one of section 6.3. A replica whose offset does not drift,
and a trim that chooses between near-equal tables by a rule that holds at
the ends, are the two remedies. They are sections 4.5 and 6.7, and the
yield of the final design is in section 6.8.

6.5 Phase noise
---------------

The additive phase noise from control-voltage noise is an estimate from
``.noise``. The noise deck holds the whole macro at its operating point,
with the RF ports in 50 ohm. The control voltage reaches the varactors at
five nets with correlated noise (A1, A2, B1 and B2 see VCTL through the bias
resistors, and VRET follows VCTL through g), so a bench-only behavioural
source sums the five nets weighted by the model's phase slopes (rad/V, from
+-1 mV steps of each net) and the output noise of its node is S_phi with
every cross term kept. L = 10 log10(S_phi / 2). The kit's res_high_po makes
noise: its output noise over 4kTR is 1.000 at every corner, and the bench
refuses the estimate when it is outside 0.5 to 2. The KLU solver refuses
``.noise``, so the deck sets the sparse solver.

The estimate for the worst code (``model`` bench of the sign-off run,
transistor noise of the whole macro with the loads extracted, weighted by
the model's slopes) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Worst code
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - tt
     - 35
     - -102.6 dBc/Hz
     - -108.3 dBc/Hz
     - -114.1 dBc/Hz
   * - ss_cold
     - 37
     - -100.3 dBc/Hz
     - -106.2 dBc/Hz
     - -115.1 dBc/Hz
   * - ff_hot
     - 35
     - -103.8 dBc/Hz
     - -109.3 dBc/Hz
     - -117.4 dBc/Hz

VRET sets the estimate. At tt its noise is 1.2 uV/sqrt(Hz) at 10 kHz
against 56 nV/sqrt(Hz) on A1 (noise deck with unit weights, code 0, section
6.6), and every varactor's VGS sees it. Its density falls by about 11 dB a
decade from 10 to 100 kHz, like flicker noise, but the devices of the VRET
driver that make it were not identified.

6.6 Noise testbench checks
--------------------------

The following checks were run by hand on the tt corner (27 C, 1.8 V) with
the extracted loads and the schematics of the other blocks, in centring
state 3. The models and cells came from ``signoff sim CONFIG dump --corner
tt``, where CONFIG is a scratch copy of the project configuration with one
command bench (``dump``) that copies ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Each run deck
was the header, the cells, noise.sp without its leaf includes and the
control section from ``arrsteer.noise.control_section``, run with
``ngspice -b``. These are bench checks with made-up weights, not product
figures.

#. **Hierarchical names in Bphi.** ``v(xdut.a1)`` and the other nets resolve
   to the instance's nodes. At code 0 the op gives v(nphi) = v(xdut.a1) =
   0.100627 V with weight 1 on A1 alone.
#. **Weighted sum against a plain run.** With weight 1 on A1 alone, S_phi
   equals the output noise of a plain ``noise v(xdut.a1)`` run to all seven
   printed digits at codes 0, 32 and 63. The same holds for VRET.
#. **Solver.** ngspice 45 aborts ``.noise`` under ``option KLU`` ("Noise
   simulation is not (yet) supported"), so the deck sets ``.option sparse``.
   Two runs of one deck gave byte-identical spectra files, and a run without
   the option (this build then uses Sparse 1.3) gave the same digits.
#. **Failure exit.** A failed analysis leaves no plot, so the control
   section checks that the current plot is not ``const`` after each analysis
   and quits with code 1 otherwise. A run with ``.option klu`` put back
   exited 1 at the first code, as intended.
#. **Poly resistor noise.** One res_high_po (W = 0.35 um, L = 42 um, the
   loads' bias resistor) alone on a node gives an output noise over 4kTR of
   1.000 at tt (R = 42.75 kohm from the op of an identical copy under 1 V).
   The ratio is also 1.000 at ss_cold (-40 C, 45.76 kohm) and ff_hot
   (105 C, 39.46 kohm).

The net noise densities at tt, state 3, are given in the following table.
The last column is the noise of v(nphi) with weight 1 on both A1 and VRET.

.. list-table::
   :header-rows: 1
   :widths: 12 14 24 24 26

   * - Code
     - Offset
     - A1 (nV/sqrt(Hz))
     - VRET (nV/sqrt(Hz))
     - A1 + VRET (nV/sqrt(Hz))
   * - 0
     - 10 kHz
     - 56.0
     - 1222.8
     - 1224.6
   * - 0
     - 100 kHz
     - 52.3
     - 645.7
     - 650.4
   * - 0
     - 1 MHz
     - 91.2
     - 283.6
     - 343.8
   * - 32
     - 10 kHz
     - 57.1
     - 949.7
     - 952.2
   * - 32
     - 100 kHz
     - 47.6
     - 494.6
     - 498.3
   * - 32
     - 1 MHz
     - 58.3
     - 262.0
     - 289.4
   * - 63
     - 10 kHz
     - 58.0
     - 1178.7
     - 1180.8
   * - 63
     - 100 kHz
     - 47.5
     - 611.8
     - 614.5
   * - 63
     - 1 MHz
     - 48.8
     - 373.0
     - 388.5

VRET is about 20 times noisier than A1 below 100 kHz, so its sensitivity
will set the estimate unless it is much smaller than that of the RF nodes.
A1 and VRET are correlated. Their correlation coefficient, taken from the
three runs, is 0.01 at 10 kHz and rises to 0.57 at 1 MHz for code 0, where
the VRET noise couples into A1 through the varactor against the 42.75 kohm
bias resistor. Summing separate PSDs would understate S_phi by 25 % there.
At code 0, A1 is noisier at 1 MHz (91 nV/sqrt(Hz)) than VCTL itself
(42 nV/sqrt(Hz)) for the same reason.

6.7 Trim rule between near-equal tables
---------------------------------------

The trim first fits the part's 27 C phases and gives every code of the
fitted span a table, with state 0 at that code and every other state at
the code nearest its target. Before this rule it kept the table of the
smallest predicted 27 C error, and near-equal tables could differ by
almost 2 deg at the ends (section 6.3). ``arrsteer.trim.choose`` now also
scores each table by its worst predicted RMS over what the 27 C
measurement cannot see:

* the curve slid by one code either way, which is the C-V centre's
  movement between 27 C and -40 C, 1.98 V in the model of the design
  (0.90 to 1.0 code at tt, ss_cold and ff_hot);
* the curve stretched by 2.5 % either way about code 31.5, where VCTL
  equals VMID, which is what the span factor's 3 % budget allows;
* the interpolation error between measured codes, a tenth of the fitted
  curve's departure from the chord between its measured neighbours (the
  median found for a logistic C-V and for the model's curves).

Slide and stretch are taken to first order from the fitted slopes, in all
four sign combinations, and the interpolation errors are added in
quadrature. Among the tables whose 27 C error is within 1 deg of the best,
the smallest worst score wins, then the smaller 27 C error, then the
lower codes, so the choice does not depend on the order in which the
tables are offered. The tester's phase resolution adds the same amount to
every table, so it does not enter the choice. The same functions take
any list of targets, so the sixteen-state table can use them.

The constants were chosen on the model's first set of draws (seed 1) of
the first cut, so the figures below flatter the rule, and a second set
(seed 2) was run as a check. The figures come from the ``model`` runs of
the first cut at each corner, replayed with each rule by a one-off script
(``python3 benches/model_bench.py --from`` folders, model, loads
extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, old rule and new rule
     - tt
     - ss_cold
     - ff_hot
   * - trim_yield (4 deg), seed 1
     - 0.515, 0.660
     - 0.520, 0.620
     - 0.465, 0.655
   * - share within 6 deg, seed 1
     - 0.805, 0.945
     - 0.825, 0.910
     - 0.760, 0.935
   * - share within 6 deg, seed 2
     - 0.855, 0.945
     - 0.895, 0.955
     - 0.835, 0.965
   * - 95th percentile of the worst-end RMS, seed 1
     - 7.95, 6.05 deg
     - 7.36, 6.38 deg
     - 8.54, 6.11 deg
   * - mean 27 C error of the draws, seed 1
     - 1.25, 1.60 deg
     - 1.07, 1.43 deg
     - 1.08, 1.48 deg

The rule costs 0.3 to 0.4 deg of 27 C error on average, and it makes the
DAC, buffer and varactor groups harmless on their own (yield 1.000 at
every corner). On the transistors of the first cut (``trim`` at each
corner, the post script replayed with each rule on the same run) the worst
end went from 4.61 to 3.40 deg at tt, from 3.14 to 3.35 deg at ss_cold
and from 3.41 to 3.31 deg at ff_hot. The model and the transistors then
pick the same table at tt. A wider window than 1 deg gained at most 0.02
in the share within 6 deg and let a draw's 27 C error pass 3 deg. A first
cut of the rule that slid the curve by the 3 mV tracking budget alone
(0.27 code) did no better than the old rule.

6.8 Yield of the final design
-----------------------------

The ``model`` bench of the last ``.ci/run`` on a clean clone (loads and
bit extracted, other blocks schematic, 200 draws, seed 1, with the
beta multiplier's cascode of section 11.2) gives the following.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - yield_6deg (own row, aim 0.99)
     - 0.975
     - 0.985
     - 0.975
   * - trim_yield (stretch, 0.95)
     - 0.665
     - 0.760
     - 0.630
   * - 95th percentile of the worst-end RMS
     - 5.27 deg
     - 4.95 deg
     - 5.61 deg
   * - VR0 sigma at 27 C, and its drift sigma to the worst end
     - 6.12, 1.54 mV
     - 6.13, 1.57 mV
     - 6.14, 1.57 mV

The ``trim`` bench with 4 seeded mismatch samples at tt, run once outside
CI (a scratch configuration with one sample row on ``trim``, loads
extracted), gave a worst-end RMS of 2.38 to 4.70 deg, all 4 within 6 deg,
against the model's median and 95th percentile of about 3.4 and 5.2 deg.
Four samples check the spread's size only, not its tail. The share within
6 deg misses its 0.99 aim by 0.005 to 0.015 and stands in
``signoff/pending``. What is left is the VR0 offset at 27 C and the span
factor's spread under mismatch.

These are the figures of the design before the accuracy work of section
13, under the model's earlier draw of each parameter on its own. The
design's present figures are in section 13.7.

7 Recorded variant runs
=======================

A variant is a patch in ``benches/variants/`` applied to a copy of the
project (``make variant VARIANT=NAME BENCH=BENCH``, with
``VFLAGS=--schematic`` for a patch to the drawn loads' schematic). The runs
at tt are given in the following table, each against the design in the same
view.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Variant
     - Bench
     - Result, against the design
   * - ``g0``: span scaling off
     - ``trim``
     - worst end 11.6 deg RMS (-40 C, 1.62 V), against 4.61 deg; the 27 C
       residual is 1.48 deg
   * - ``no_estimate``: channel resistance shorted
     - ``sp``
     - insertion loss 5.50 dB against 6.27 dB (loads extracted), range
       251.7 deg against 252.4 deg; the trim then picks state 2
   * - ``rbias_20k``: bias resistors at their bound
     - ``sp``
     - insertion loss 6.20 dB against 6.15 dB (schematic loads), range
       263.5 deg (equal)
   * - ``load_offset``: load B's fingers 3.3 % narrower
     - ``sp``
     - return loss 16.44 dB against 17.91 dB (schematic loads). On the
       first cut the same offset gave 9.9 deg of load-to-load reflection
       phase at the steepest code, measured on the loads alone in a
       scratch deck; that was not measured again.

8 Design failures
=================

The failures met while building the design, each with its cause and fix,
are listed below.

#. **Block figures moved under signoff's simulator mode.** signoff runs
   ngspice with ``ngbehavior=hsa``, in which a model bin is chosen by the
   finger width (W/nf). Blocks first tuned without that mode lost 14 % of
   g(T) and hit "Timestep too small" in the bias transients. The bias block
   was re-tuned in that mode, hand-run decks get the same ``.spiceinit``,
   and every figure in this note comes from that mode.
#. **Broken model bins.** pfet_01v8 at L = 2 with 1 um fingers, at L = 1
   with 3 um fingers (negative Vsat) and W = 0.42, L = 20 at ss (negative
   Pclm) stop the run. Fingers of 2 and 5 um and a stack of four L = 8
   devices are used instead.
#. **Follower loop with 5 deg of margin.** The replica's gate node already
   integrates the error current, so a high-gain stage added a second
   integrator. Diode loads and a mirrored sink give about 100 deg.
#. **Follower 100 mV off at 1.62 V.** A pfet_01v8 pair starved its tail.
   A pfet_01v8_lvt pair is used.
#. **Gain cell unbalanced by 7 % at -40 C.** Its output drains sat at
   different voltages. Cascodes biased from the reference fix it.
#. **Start-up 28 us at ss_cold and VRET settling 2.2 us at -40 C.** A 2 pF
   capacitor on the replica's gate was charged by 0.6 uA, and the VRET
   driver slewed at 10 uA into 40 pF. The capacitor is 0.5 pF and the tail
   20 uA.
#. **Buffer offset of 1 to 1.6 mV and 4.5 mV at 0.10 V at ff_hot.** The
   output driver ran at twice the mirror's current density. It is now at
   the mirror's density.
#. **Buffer UGBW 1.9 MHz at ff_hot with the bias current 30 % low.** The
   weak-inversion pair's gm falls with current and temperature. Cc is
   3 pF instead of 4 pF.
#. **DAC ladder current 61 uA with a 9 kohm ladder.** A 9 kohm tap
   and a ladder budget of 20 uA cannot both hold. The unit resistor is
   40 kohm.
#. **Touchstone files missing.** ngspice's ``wrs2p`` writes nothing
   without ``let Rbase = 50`` first. The ``sp`` deck sets it.
#. **Control loops lost their vectors.** A vector made with ``let`` lives
   in the current plot, so after each ``sp`` analysis the loop counter was
   gone. The decks loop with ``foreach``.
#. **Bias bench transient stopped with "Timestep too small" at 105 C.** It
   happened only while the loop-gain copies in the bench ran their
   transient with the loop opened, and a standalone 105 C transient ran.
   The bench shorts the breaks for the transient and restores them after;
   the root cause was not found, and no whole-circuit run shows it.
#. **stb could not measure its crossings.** ``meas`` found no vector made
   with ``let``. The deck finds the last point above 0 dB from the vector
   itself, at 40 points a decade.
#. **Carrier transient took 9 minutes and then failed.** A transient
   step of 5 ps is also ngspice's largest step, so the whole 13.5 us ran at
   RF resolution. The deck now gives 1 ns, and ``trtol=1`` with
   ``reltol=1e-4`` lets the truncation error set the step while the carrier
   is on (28 s; plateau phases agree period to period within 0.7 deg,
   against 2.0 deg at the default reltol).
#. **Trim codes at equal steps of phase missed the fit budget.** On a
   270 deg curve at 12 deg/code they left the bends under-sampled
   (1.5 to 2.0 deg RMS). Codes are now taken at equal steps along the
   curve with code and phase each scaled to 0..1.
#. **Hybrid bench grew to 5 GB and ran for over ten minutes.** Every
   ``sp`` analysis in the angle loop left its plot in memory, and a
   ``reset`` per angle re-read the kit models. The angle is now set with
   ``alter`` on the lines' delay, the state with ``alter`` on the CEN
   sources, and ``destroy all`` follows each analysis, with the loop's
   vectors made in the constants plot first (24 s per corner).
#. **alterparam cannot set the kit's MIM parameters.** It reports
   "parameter not found" for ``sw_cap_mim_ca`` and ``sw_cap_mim_dw``, and a
   second ``.param`` line in the deck is ignored. The bench alters each MIM
   instance instead, from the corner's own pair solved with two probes.
#. **Bank ratio and step budgets cannot both hold at every density.** The
   off switches' capacitance does not follow the MIM, so the ratio is 1.241
   at density 0.89 and the step 3.87 % at 1.115 (tt, 1.8 V). The bank meets
   both at nominal density, and the state grid still centres the hybrid at
   both ends (return loss above 14.8 dB).
#. **Switch Q of 43 at ff_hot with 650 um per pF.** The measured on
   resistance is 982 ohm um at ff_hot, not 520. The switches are about
   900 um per pF.
#. **VRET settling 2.27 us at ss_cold with a doubled bypass.** The VRET
   driver charges the whole bypass. The bypass was put back to 15.1 pF
   (1.27 us).
#. **Behavioural estimate overflowed in the operating point.** The
   bias-following estimate evaluates exp() at the node voltages that
   ngspice's gmin steps pass through, and the run stopped with "out of
   range for /". The argument is clamped to +-20, which leaves every
   converged value unchanged.
#. **Scratch runs overwrote each other.** Two searches wrote their decks
   into one folder and gave a range of 1 deg. Every scratch run now has
   its own folder.
#. **Span factor moved with the supply.** The beta multiplier's K = 4
   device had its drain on PB, so the reference rose 5 % from 1.62 to
   1.98 V and the I2 subtraction turned that into 15 % of g at 27 C
   (3.36 % span error at tt, 1.98 V). It is cascoded from NC.
#. **Span error hidden between the bench temperatures.** g(T) bends near
   its zero, and the error at 70 C was larger than at the ends. The bench
   now checks eight temperatures.
#. **Span factor followed the resistor corner.** The moderate-inversion
   reference went as R^-1.45 while the VGS/R term went as 1/R, so the span
   error reached 6.29 % at ss with res low. The core pair is in weak
   inversion.
#. **Start-up never released after the core went to weak inversion.** The
   start-up sense sat on NB, which fell to about 0.4 V, so the pull-down on
   PB stayed on and the block drew 450 uA. The sense is on NB2.
#. **Start-up read 39 us at ss_cold.** The buffer bias current toggled by
   2 % from one time step to the next, which is trapezoidal ringing and not
   a circuit oscillation (the loops have over 75 deg of margin). The
   ``startup`` bench uses Gear integration, with which it settles in
   3.2 us.
#. **C-V centre shifts with the restore supply.** At -40 C the bench's C-V
   centre came out 0.55 mV apart between runs at 1.8 V and 1.62 V for the
   loop and transient supply, although the bisection does not depend on it.
   The tracking drift at ff_hot moves by that much. The cause was not found.
#. **RF runs took 8 minutes each with the varactors split per finger.**
   300 finger instances and one operating point per code and state made
   an all-state sweep cost 640 operating points. The sweep runs in the
   trim's state alone (section 1.1), and the control nodes get a first
   guess from ``benches/nodesets.inc``.
#. **Every operating point at ss_cold went through gmin stepping, from a
   NaN.** The finger instances had pd = ps = 0.29 um, under their width,
   and the kit's perimeter model (gate edge included) took a negative
   sidewall, which gave NaN at -40 C from the first Newton step. Each
   finger now has pd = ps = 5.29 um, as Magic extracts it.
#. **Sign-off runs were killed for memory.** Each ``sp`` analysis kept its
   plot, and one run grew to 4.6 GB, so eight in parallel ran out of
   memory. ``destroy all`` follows each written Touchstone file.
#. **Magic's lumped junction cost 32 deg of range.** See section 5.3. The
   project signs off Magic's netlist with the junctions spread per finger.
#. **signoff extract refused to run before the project's netlist existed.**
   The loads' configuration names that netlist. Extraction runs from
   ``layout/extract.toml``, which lists the loads with Magic's netlist.
#. **func periods drifted by 3 deg within a window.** With 300 finger
   instances the truncation error at reltol 1e-4 let the carrier phase
   drift through each 8 ns window, more at smaller carriers. reltol is
   1e-5, with spreads under 1.2 deg.
#. **func read 236.1 deg at ss_cold with a -10 dBm carrier.** The
   varactors' own RF swing compresses the steering by 4 to 7 deg (248.9
   against 252.5 deg at tt). The bench drives -22 dBm
   available, where it reads 242.7 deg against 243.2 deg from ``sp`` at
   2.45 GHz.
#. **func failed at every corner in one sign-off run.** An edit of the
   carrier's comment removed the gate source, the carrier node floated and
   the operating point failed. The source is back, and the function rows
   of section 2.1 come from the corrected bench.
#. **Bypass top plates on separate nets.** The met4 bridges between bypass
   top plates stopped 0.2 um short of the next plate, so DRC reported met4
   spacing and LVS split VRET. The bridges overlap both plates.
#. **cv's bias resistor limited the printed Q.** A 1 Mohm bias held Q near
   900 down to about 750, and 1 Gohm moved the node with the junction
   leakage. The nodes are biased through 1 H.
#. **A striped DC block plate did not pay.** Striping its met4 top plate cut
   the extracted A1 to PA wiring only from 85.5 to 70.5 fF, because the
   strip edges add fringe, so the full plate was kept.
#. **The passive network's .sp did not finish.** In hand runs of the
   passive deck at tt (extracted loads), ngspice's ``.sp`` took 0.65 s with
   eight ports, 3.4 s with nine and more than 30 s with ten, and a 13-port
   run had printed nothing after twelve minutes. The model's passive bench drives each port in turn with a plain
   ``.ac`` and reads the admittance from the port currents (936 analyses in
   6 s).
#. **Twenty control copies in one deck were slow.** In a hand run at tt
   (schematic) with twenty mismatched copies of the DAC, buffer and VRET
   driver in one netlist, an operating point took 7 s, against 0.09 s for
   one copy. The mismatch
   bench runs one copy per seed (5.5 s a seed).
#. **Finger threshold sigma in grid steps.** The first cut of the finger
   shift fit divided by the C-V slope per grid step, not per volt, and
   printed 53.8 mV for one 5 um x 0.5 um finger (``model`` at tt), which is far above the
   kit's matching. The slope is now taken against VGS (2.7 mV), and the
   test checks a known shift in volts.
#. **Per-code residuals did not help the model.** The first cut kept the
   part of each control voltage that its equation left, so that the
   nominal model repeated its bench exactly. Single-bit weights left up to
   3.3 mV on the DAC. With least-squares bit weights and no residual table
   the agreement at tt went from 0.35 deg (``signoff sim`` of ``model`` at
   tt) to 0.21 deg (the sign-off run), so the model keeps its equations
   alone.
#. **Lower drift, lower yield.** The g(T) stage of section 4.5 cut the
   VRET drift to the ends from 3.6 to 4.5 mV to 1.1 to 1.5 mV (model),
   yet the model's trim yield at tt fell from 0.515 to 0.440. The 13 mV
   offset of the VRET centre at 27 C moves the C-V transition against the
   codes, and the trim cannot take that out. The follower, replica source
   and sink were enlarged to halve it (section 4.5.4).
#. **Span error from wider loop devices.** Equal translinear devices of
   W = 160 um lowered the drain of the g(T) tail, which sits at the edge
   of triode at -40 C, and put the span error at 4.6 % there. XMG7, XMG8
   are 1.45 times as wide as XMG3, XMG4, which restores that drain.
#. **Replica left at the old L.** The loads moved to L = 0.55 um while the
   replica stayed at 0.5 um, which put the varactor's C-V centre 11.7 mV
   under the replica's at 27 C and 4.5 mV of drift between 27 C and
   -40 C. The replica is at L = 0.55 um, as are the benches' varactor
   units.
#. **A slide of the tracking budget alone did not steer the trim.** The
   first cut of the rule of section 6.7 slid the curve by 0.27 code (the
   3 mV budget) and left the yield at tt unchanged (0.525), because the
   model's real slide is about one code. The rule slides by one code.
#. **Model bench refused a stale extraction.** After the loads changed,
   a run without ``make extract`` stopped with "not an extraction of this
   cell", which is signoff's comparison of the extracted devices with the
   schematic. The extraction was made again.
#. **A stop condition kept firing.** ``stop when time > T`` stays true
   after it fires, so each ``resume`` advanced one step and stopped again.
   ``func`` deletes the stop after each one and sets the next.
#. **Options given to a paused transient were ignored.** A run started
   with the ``tran`` command keeps the options it started with, so a 30 ns
   window took 591 points instead of 18,786 in a small test. ``func``
   starts the deck's own ``.tran`` with ``run``.
#. **Gear integration did not help the carrier windows.** ngspice never
   raises the order above 2, so ``maxord=4`` gave the same result, and
   Gear-2 at 94 points a period was 1.65 deg off against 0.75 deg for
   trapezoidal at 64. Trapezoidal is kept.
#. **A read window one sample short.** Windows printed with four digits
   made a five-period read 4.998 periods long, and the post script refused
   it. They are printed with seven digits and a 0.03 ns margin.
#. **A looser read tolerance moved a plateau.** At reltol 6e-5 one plateau
   moved 0.94 deg from the previous deck. 3e-5 keeps every plateau within
   0.44 deg.
#. **The chain's decks ran without their nodesets.** ``nodesets.inc``
   names the shifter's nodes ``xdut.*``, while in the chain they are
   ``xdut.xshift.*``, and ngspice only warned ("Please check line
   .nodeset"). Every operating point of ``func`` then needed gmin stepping
   and the tester's part took 80 s instead of 17 s. ``nodesets.py`` also
   writes ``nodesets_chain.inc`` with the chain's names.
#. **S21 followed the operating point's first guess.** Two guesses that
   gave every node voltage within 1 uV moved S21 by 0.25 deg. The
   varactor fingers have source and drain on one net, BSIM4 gives each
   side its own node, and with no DC current the solver left Vds at
   exactly 0 or at one rounding step, depending on its path. BSIM4's
   charges at exactly 0 give a 0.27 % larger finger capacitance (12.039
   against 12.072 fF for one finger at ss, 27 C). Each finger's drain and
   source squares are now 1 % apart around the kit's 0.14/W, in the
   schematic and through ``layout/junctions.py`` in the extraction, so
   that the junctions' gmin current holds Vds at -0.14 pV in every run.
   The ``sp`` files of a run at tt agree within 0.007 deg with and without
   nodesets, against 0.51 deg before, and the change itself moved them by
   up to 0.53 deg (mean -0.06 deg) and 0.007 dB.
#. **The model's control decks moved with their guess.** At the default
   reltol of 1e-3 VRET landed up to 0.6 mV apart from two guesses that
   both converged, which moved agree_deg by 0.1 deg and the yield by one
   draw in 200. The control decks run at reltol 1e-5.
#. **RSTB's input delay against LOAD broke the SCK bound.** The flow's
   first constraint gave RSTB a 50 ns input delay against LOAD. A path
   from RSTB into the SCK domain then counted that delay against the
   20 ns bound between the clocks (-30.6 ns), and timing repair spent
   143 s on it. RSTB is timed like the serial port, 8 ns against each
   clock, so recovery and removal are still checked in both domains.
#. **The register stopped after the first analysis in Icarus.** With
   ``simulation="ivlng"`` the second start of d_cosim printed "This VVP
   simulation has already run and can not be reused" and the register's
   outputs stayed at 0, because libvvp runs once per process and every
   analysis restarts the XSPICE devices. Loading the shim only after the
   tester's analyses made each of them print "d_cosim failed to load
   simulation binary", which voids a run. ``func`` runs the register in
   Verilator, which restarts without complaint.
#. **CEN was written as 0.** A control vector named ``cfg1`` was read as
   the digital node of the same name, so ``$&cfg1`` gave "0 0" and the
   configuration frame carried CEN = 0. The vectors are named
   ``chosen2..0``.
#. **XSPICE devices set trtol to 1.** Every ``run`` and ``resume`` of a
   deck with A devices printed "Reducing trtol to 1", which undid the
   carrier windows' looser stretches. ``set xtrtol = 7`` keeps them.
#. **The cold operating points were blamed on the wrong device.** The
   span cell's cascode near triode at -40 C looked like the cause of the
   fallbacks to true gmin stepping, but an lvt mirror that gave it 0.5 V
   of VDS left all 54 fallbacks of ``bias`` at ss_cold. The beta
   multiplier with its start-up fell back alone, with its cascode's gate
   on NC. The gate is on NB2 and XR1 restores the current (section 11.2).
#. **The bit's driver failed DRC at its input contact.** The first
   layout put the poly contact 0.19 um from the p diffusion, against the
   0.235 um that Magic asks of a poly contact near p+ (licon.9 with
   psdm.5a), and its li and met1 pads were under the minimum area and
   enclosure. The input bar moved up and the pads grew; the switches'
   poly bars passed first time.
#. **A trim test lost its case when the measurement codes moved.** The
   steep-table case of ``tests/test_trim.py`` read the committed
   measurement codes, and remaking them after the bias change moved four
   codes by one, which changed the case's two near-equal tables from
   0.017 deg to 0.056 deg apart. The case keeps the codes it was built on.
#. **VRET followed the supply by 14 mV/V at -40 C.** The driver's pair
   had one drain on the diode DD, which follows VDD, and the other on
   VRET. Both sides are cascoded from VREP and the loads are a
   self-biased cascode (section 4.6).
#. **The trim at 27 C missed by one LSB at -40 C on the nominal part.**
   The replica set VRET 35 mV above the varactors' C-V centre, and the
   span scaled about VMID turns a constant offset into a shift of the
   transition that grows as 1 / (1 - g + h). The replica is L = 1 in
   0.65 um fingers, 23 mV lower at every temperature (section 4.6).
#. **Remade measurement codes left trim16 without its step codes.**
   ``benches/trim_codes.py`` chose codes along the curve only, and a new
   typical curve dropped codes 21 and 41. The measurement codes now always
   hold ``BIT_STEP_CODES`` of ``arrsteer/trim.py``.
#. **The model's control decks fell back after each cell change.** Their
   guesses are written for the cell, so the new replica and driver put
   6, 34 and 2 points at tt, ss_cold and ff_hot on true gmin stepping.
   The guesses were updated, and -40 C, 1.62 V is reached by a sweep of
   the supply from 1.8 V (section 13.5).

9 Open items
============

One of the model's 2000 draws at x 1.37 spread is over 6 deg at each
corner (6.2 to 6.3 deg), so the own row yield_6deg stands at 0.9995
against every draw, while every one of the 200 unscaled draws, and of the
2000 scaled draws of the sixteen-state chain, holds (section 13.7). The
worst draws combine a VR0 offset of 16 to 22 mV with a g about 0.05 to
0.1 above nominal. A replay of those runs with VR0's 27 C offset at 0.58
of its spread (the follower and replica area of attempt 3 in section
4.6.2) cleared tt (worst 5.99 deg) but not ff_hot (6.35 deg), so g's
spread is still the lever. VRET's change to the four ends is 2.68 mV at
ss_cold and 3.09 mV at ff_hot against the 2 mV budget (section 4.6.3).
The additive phase noise estimate is set by the VRET noise (section 6.5).

The span factor holds its own 3 % at the two passive crossings with
0.03 % to spare (2.97 % at both, section 4.2). The remaining error is the
nfet threshold spread, which moves the zero of the g(T) tail current.

The phase range at ss_cold is 253.8 deg with the loads extracted, 1.2 deg
under the 255 deg budget, and 248.2 deg in the worst of its 20 mismatch
samples (section 5.5).

Every operating point of every bench converges without falling back to
true gmin stepping, the model's control decks included (section 13.5).

The 180 deg bit's core is drawn, and its own configuration ends SIGNOFF
PASS (section 10.6). The hybrid's centring bank and the DAC ladder are
not drawn yet. The bank's ratio and step budgets hold at nominal density and
not both at every density (ratio 1.234 at density 0.89, step 3.79 % at
1.115), and the switch Q is 47 at ss, 105 C, 1.62 V, which is no sign-off
corner. The varactor Q with the bias-following estimate is near 20 at mid
codes at 27 C and lower at 105 C, under its budget of 20, and the loss rows
hold with it.

10 The 180 deg bit and the chain
================================

10.1 Design
-----------

The continuous shifter covers about two thirds of the circle. A switched
180 deg bit after it, ``arrsteer_bit180``, gives the chain ``arrsteer360``
the whole circle: with the continuous range R and the bit's step D, the two
arcs [0, R] and [D, D + R] cover every phase when 360 - R <= D <= R. The
bit is a pair of single-pole double-throw switches that route the signal
through a low-pass pi (F180 = 0) or a high-pass pi (F180 = 1). The coils
are Q-15 lumped models placed in the chain, as the loads' section coils
are: a series coil between LPA and LPB, and a shunt coil from each of HPA
and HPB to VSS. The bit was first designed as a schematic, with junction
areas on every device and estimated wire loads of 30 fF on each RF net and
10 fF on each gate net. Its core is now drawn and extracted (section 10.6),
and the estimates are gone. The main sizes are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - Item
     - Value
     - Reason
   * - Series switch
     - nfet_01v8, L = 0.15 um, 380 um as five instances of 76 um in 4 um
       fingers
     - About 2.0 ohm on and 190 to 260 fF at each terminal, near the loss
       minimum of the high-pass pi at 105 C. The kit's body resistance is
       a fixed value per instance, so one 300 um instance put a shunt Q
       near 10 on every terminal (0.25 dB in the bit). The layout must
       draw the groups with their own substrate taps.
   * - Gate resistor
     - res_high_po, about 20 kohm
     - Floats the gate at RF. The gates settle to 1 mV 100 ns after the
       driver's edge.
   * - Low-pass pi
     - 3.2 nH series coil, 0.89 pF MIM at each end
     - The end capacitors are 1.30 pF less the switches' capacitance and
       the wire load.
   * - High-pass pi
     - 1.47 pF MIM in series, 2.5 nH shunt coil at each end
     - Detuned from X = B = 1 (section 10.2).
   * - DC paths
     - res_high_po, about 20 kohm at each switch node
     - No node floats with the switches off.
   * - Driver
     - two inverters from F180
     - The pin sees one small gate. The bit draws no current at rest.

10.2 Bit attempts
-----------------

The bit was simulated alone with its coils in both states by the ``bit``
bench (``signoff sim`` at each corner, schematic). The attempts that failed
are listed below.

#. **One 300 um instance per switch.** At tt the low-pass state lost
   1.42 dB and the high-pass state 1.69 dB. The body resistance of one
   instance gave each switch terminal a shunt Q near 10. Five instances of
   76 um saved about 0.25 dB.
#. **5 um fingers.** The ff model bin gives 3.27 ohm on at ff_hot against
   2.67 ohm for 2 to 4 um fingers. The fingers are 4 um.
#. **Both pi networks at X = B = 1.** With 2.27 nH shunt coils resonating
   the switches, the high-pass state at ff_hot lost 1.59 to 1.76 dB with
   0.47 to 0.54 dB of imbalance. A larger high-pass series capacitor with
   2.5 nH shunt coils lowers the shunt coils' current, and a 3.2 nH
   low-pass coil gives back most of the phase. The step sits near 173 deg,
   7 deg inside the 180 +- 15 deg budget, and the trim takes its static
   part.
#. **304 um switches.** The worst loss over the three corners and the
   crossings was 1.473 dB. At 380 um it is 1.416 dB.

The bit's figures are given in the following table (``bit`` bench, bit
schematic, runs at each corner and once at the crossings of the
specification's ranges outside CI). The step drift is the largest change
of the step between 27 C, 1.8 V and the four supply-temperature ends at
the same process.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 18 14

   * - Condition
     - Loss (dB)
     - Imbalance (dB)
     - RL in / out (dB)
     - Step (deg)
     - Drift (deg)
   * - tt
     - 1.297
     - 0.063
     - 18.8 / 19.3
     - 172.7 to 172.8
     - 0.83
   * - ss_cold
     - 1.416
     - 0.137
     - 16.8 / 16.9
     - 173.2 to 174.2
     - 0.60
   * - ff_hot
     - 1.345
     - 0.178
     - 19.3 / 21.7
     - 172.8 to 174.0
     - 0.31
   * - sf, 27 C, 1.8 V
     - 1.241
     - 0.113
     - 20.1 / 20.9
     - 172.1 to 172.4
     - 1.23
   * - fs, 27 C, 1.8 V
     - 1.415
     - 0.092
     - 17.4 / 17.7
     - 172.8 to 173.0
     - 0.61
   * - ff, 1.62 V, 105 C, res and cap low
     - 1.408
     - 0.177
     - 19.1 / 21.4
     - 172.9 to 174.0
     - 0.31
   * - ss, 1.98 V, -40 C, res and cap high
     - 1.354
     - 0.150
     - 16.9 / 17.0
     - 173.2 to 174.2
     - 0.60

Every budget holds at the crossings. The drift runs visit one point outside
the budget's corners, ss with res and cap high at 105 C, where the bit loses
1.645 dB at 1.62 V and 1.558 dB at 1.98 V. That point is no sign-off
corner and no crossing, and it is recorded here because it is the bit's
worst loss seen.

10.3 Chain
----------

The ``chain`` bench simulates the tester's 27 C, 1.8 V measurement with
F180 = 0 in every centring state, chooses the state by the product's rule,
and sweeps the 64 codes in both bit states at 2.40 to 2.50 GHz, in one run.
Its post script (``python3 -m arrsteer.chain``) takes the step D as the
phase of S21 with F180 = 1 over S21 with F180 = 0, modulo 360 in
[0, 360), because a step near 180 deg sits at the wrap of a phase in
[-180, 180) and would read as -179.7 deg there. The covered phase is the
union of the two arcs on the circle, each arc the interval that its 64
codes sweep, and the overlap is the smaller of the two seams, which for two
arcs of range R and a step D is min(R - D, R + D - 360). The chain's figures in the clean-clone sign-off run
(``.ci/run``, loads and bit extracted, every other block a schematic) are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt (state 2)
     - ss_cold (state 0)
     - ff_hot (state 7)
     - Budget
   * - range_deg
     - 360
     - 360
     - 360
     - 360 (stretch row)
   * - overlap_deg
     - 75.3
     - 67.4
     - 84.4
     - >= 15
   * - delta_min_deg, delta_max_deg
     - 172.1, 173.4
     - 173.0, 176.0
     - 172.2, 173.0
     - 165 to 195
   * - il_max_db
     - 7.75
     - 7.85
     - 7.97
     - <= 8.2
   * - il_pp_db
     - 1.41
     - 1.78
     - 1.45
     - <= 3
   * - rl_min_db
     - 16.87
     - 15.48
     - 17.75
     - (the shifter's row, >= 10)

The chain chooses centring state 2 at tt where the shifter alone chooses
3, because the bit's loss and match enter the tester's edge loss. The
chain's loss at ff_hot, 7.97 dB, is the shifter's 6.75 dB plus the bit,
0.23 dB inside the chain's budget.

10.4 Sixteen-state trim
-----------------------

The chain's trim sets sixteen states, 0 to 337.5 deg in 22.5 deg steps,
over both arcs (``arrsteer.trim.choose_chain``). From the tester's 27 C,
1.8 V measurement it takes the fitted curve of the sixteen measurement
codes with F180 = 0, and the step D at codes 0, 21, 41 and 63 with
F180 = 1, interpolated between them. Each candidate for state 0 (every
code in either bit state) gives each other state the code and bit state of
the smallest predicted error, and the table is chosen among the candidates
with the rule of section 6.7 (the robust pick within 1 deg of the best
RMS at 27 C). A candidate with a state outside both arcs is not offered,
and a step that leaves no candidate is refused with an error. The
eleven-state table of the specification is unchanged.

The ``trim16`` bench chooses the table during the run and simulates its
entries at 27 C, 1.8 V and at the four ends. Its figures in the same run are given in
the following table (RMS error of the sixteen states in deg, against the
simulated phases at the table's entries).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Step at 27 C (deg)
     - 27 C, 1.8 V
     - -40 C, 1.62 V
     - 105 C, 1.62 V
     - -40 C, 1.98 V
     - 105 C, 1.98 V
   * - tt
     - 172.5
     - 1.02
     - 1.30
     - 1.45
     - 2.63
     - 1.02
   * - ss_cold
     - 174.2
     - 1.35
     - 1.43
     - 1.52
     - 2.19
     - 1.43
   * - ff_hot
     - 172.4
     - 0.76
     - 1.08
     - 1.22
     - 1.96
     - 0.91

The worst end, -40 C at 1.98 V, is the same as the eleven-state table's.
At tt the table takes codes 9 to 37 and 62 with F180 = 0 and codes 0 to
55 with F180 = 1.

10.5 Whole circuit
------------------

``func`` runs the chain in one transient. Each of the nine code plateaus
holds both bit states: after the code settles, a carrier window with
F180 = 0, then F180 rises and, 160 ns later, a window with F180 = 1.
``steer_deg`` stays the phase from code 0 to code 63 with F180 = 0, tracked
plateau by plateau. ``cover_deg`` is the union on the circle of the two
arcs, each taken from its own windows, because a step near 180 deg cannot
be unwrapped from one period to the next. In the clean-clone sign-off
run ``steer_deg`` is 262.6 deg at tt, 254.6 deg at ss_cold and 272.0 deg
at ff_hot, and ``cover_deg`` is 360 deg at every corner. Each read window
holds 96 to 114 time points a period, and the periods of a window agree
within 0.58 deg.

10.6 Drawn core
---------------

``layout/bit180.py`` draws the bit's core with klayout.db into
``build/gds/arrsteer_bit180.gds``, which is not committed. One branch is
drawn in the cell ``arrsteer_bit180_branch`` above the signal axis and
placed twice, once as drawn for the low-pass branch and once mirrored
about the axis for the high-pass branch. Only the MIMs differ between the
branches, and they are placed in the top cell: the two 21 x 21 um shunt
capacitors above the axis and the 27 x 27 um series capacitor below it.
The cell measures 98.80 x 72.75 um (7,187.7 um2, the
``arrsteer_bit180.area_um2`` figure), and a picture is in
``doc/layout_bit180.png``.

Each switch is a column of five groups of 19 fingers (W = 4 um,
L = 0.15 um), as the schematic splits it. The groups are stacked on shared
p+ tap strips, so every group sits in its own tap ring. Source and drain
strips alternate between the switch's two terminals: the even strips meet
a met2 bus over the upper half of the diffusion and the odd strips one over
the lower half, and each bus runs to its own met2 trunk beside the column.
A contact on a 0.15 um finger needs a poly head wider than the finger
pitch allows, so every group's fingers are joined by a poly bar above and
below the diffusion, which is contacted along its length and tied to a
met1 gate spine. A dummy poly finger is placed beyond each end of every
group. The gate resistor of each switch stands upright left of its column
and joins the spine at the top and the branch's gate line at the bottom.
The DC-path resistors stand beside the branch nodes' trunks and end on
the VSS rail, which is met1 over each column's bottom tap strip. The two
driver inverters sit on the axis between the branches. A met2 strap joins
both branches' VSS rails and the drivers' tap.

``make layout`` runs the script, and ``make extract`` runs
``signoff extract signoff/arrsteer_bit180.toml``, whose Magic netlist is
simulated as it is. A switch's source and drain are different nets, so
Magic shares every inner strip between its two fingers and gives each end
strip to its end finger, as drawn. The bit's own configuration,
``signoff/arrsteer_bit180.toml``, lists ``arrsteer_bit180`` alone, includes
the locked ``signoff/arrsteer_bit180.limits.toml`` and runs ``chain``,
whose deck includes the loads' extracted netlist
(``build/extracted_own/arrsteer_loads.spice``) in place of their schematic,
so that the loads stay extracted there too. The results of
``signoff run signoff/arrsteer_bit180.toml`` in the clean-clone CI run are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - drc
     - no violation (KLayout deck and Magic's full rules)
   * - lvs
     - 35 devices and 9 ports match
   * - pex
     - Magic's netlist, wire capacitance only
   * - spec, phase_range_360 (extracted)
     - 360 deg at tt, ss_cold and ff_hot, with 67.4 to 84.4 deg of
       overlap, the same figures as ``chain`` in the main configuration
   * - faults
     - ``bit180_gate_open`` caught by lvs

The planted fault, ``tests/faults/bit180_gate_open.patch``, unpacks the
wrong member of each switch's returned spans, so the bar from each gate
resistor ends under the A trunk instead of on the gate spine. LVS of the
patched copy reports 19 nets in the layout against 15, with every
switch's gates on a net of their own.

The extraction adds 79.6 fF between the two terminals of every switch,
from the interleaved met1 strips and from each met2 bus where it crosses
the other terminal's strips, and 49 fF from LPA and LPB to VSS. The first
adds to the off switch's capacitance, which the detuned pi networks of
section 10.1 already carry. The extracted core is compared with the schematic and its estimated wire
loads in the following table. The extracted figures are from the ``bit``
and ``chain`` benches of the clean-clone CI run of this step, and the
schematic's worst over the three corners from the CI run before it
(section 10.2 and the datasheet of that run). The extracted core loses
0.02 to 0.10 dB less than the schematic did, and its return loss at
ss_cold is 1.6 dB lower. Every budget of section 10.1 holds. The drawn
wiring to VSS is 13 to 49 fF per RF net against the 30 fF estimates,
and the 79.6 fF across each switch had no estimate; which of these moves
each figure was not separated.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Schematic, worst
     - Budget
   * - Bit loss, either state (dB)
     - 1.264
     - 1.400
     - 1.250
     - 1.416
     - <= 1.5
   * - Bit imbalance (dB)
     - 0.092
     - 0.218
     - 0.078
     - 0.178
     - <= 0.4
   * - Bit return loss, in / out (dB)
     - 17.5 / 17.9
     - 15.2 / 15.2
     - 18.5 / 20.7
     - 16.8 / 16.9
     - >= 14
   * - Bit step over the band (deg)
     - 172.7 to 173.2
     - 173.8 to 175.3
     - 172.5 to 173.1
     - 172.7 to 174.2
     - 165 to 195
   * - Bit step drift (deg)
     - 0.66
     - 0.31
     - 0.91
     - 0.83
     - <= 2
   * - Chain range (deg)
     - 360
     - 360
     - 360
     - 360
     - 360 (stretch)
   * - Chain overlap (deg)
     - 75.3
     - 67.4
     - 84.4
     - 66.8
     - >= 15
   * - Chain loss, worst (dB)
     - 7.75
     - 7.85
     - 7.97
     - 8.08
     - <= 8.2
   * - Chain loss peak to peak (dB)
     - 1.41
     - 1.78
     - 1.45
     - 1.68
     - <= 3

The ``bit`` bench was run once more outside CI at the crossings of the
specification's ranges with the core extracted (``signoff sim`` with the
corners of section 10.2, run folders ``build/crossings/xbit_CORNER``). Every
budget holds, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 18 14

   * - Condition
     - Loss (dB)
     - Imbalance (dB)
     - RL in / out (dB)
     - Step (deg)
     - Drift (deg)
   * - sf, 27 C, 1.8 V
     - 1.198
     - 0.074
     - 19.3 / 19.3
     - 172.5 to 172.8
     - 0.77
   * - fs, 27 C, 1.8 V
     - 1.378
     - 0.169
     - 15.9 / 16.1
     - 173.0 to 173.8
     - 0.74
   * - ff, 1.62 V, 105 C, res and cap low
     - 1.310
     - 0.073
     - 18.3 / 20.4
     - 173.4 to 173.9
     - 0.91
   * - ss, 1.98 V, -40 C, res and cap high
     - 1.338
     - 0.233
     - 15.3 / 15.3
     - 173.8 to 175.4
     - 0.31

11 Sign-off time
================

The sign-off of every configuration is held to 200 CPU-minutes, the sum of
every run's time, with no run over 15 minutes, so that CI ends in under
30 minutes on 8 cores and inside 120 on 2. At the accuracy work's
clean-clone run it took about 338 CPU-minutes, most of it in ``sp`` at
ss_cold, ``func``, ``model`` and ``trim``.

11.1 Carrier windows
--------------------

``func`` was set by its transient, with about 5,000 time points in each
carrier window. A better phase estimate does not help: the spline estimate
and a least-squares sine fit agree within 0.01 deg down to 7 points a
period, and the error is the trapezoidal integration's, which grows with
the square of the step (4.3 deg at 27 points a period, 0.75 deg at 64 and
0.13 deg at 150, code 0 at tt). The deck now stops the transient at each
window's edges, changes the options and resumes:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Stretch
     - Options
   * - Between windows
     - trtol = 7, reltol = 1e-3, largest step 10 ns
   * - From the carrier's gate edge
     - trtol = 7, reltol = 1e-4
   * - 4.0 to 7.6 ns after the gate edge, where the phase is read
     - trtol = 1, reltol = 3e-5 (about 100 points a period)

The post script counts the time points a period in each read window and
refuses one under 80, so a tolerance that did not take effect fails the
run. Five periods are read from 5.5 to 7.6 ns after the gate edge, where
the phase has settled within 0.16 deg. The same scheme on the shifter
alone at tt (``signoff sim`` of a copy of the deck without the bit) gave
every plateau within 0.44 deg of the previous deck and ``steer_deg``
262.69 deg against 262.62 deg, in 13,132 time points against 69,023 and
77 s against 274 s on the same machine. The attempts that failed are in
section 8.

11.2 Operating points at -40 C
------------------------------

Every operating point of ``sp`` and ``trim`` at -40 C and 1.62 V fell back
from dynamic to true gmin stepping, at every process corner, and none at
their other conditions did. At -40 C and 1.62 V the span cell's mirror
node sits 0.4 V below its 27 C value (0.20 V at ff), with its cascode
near triode, which was first taken for the cause (attempt 6 below). True gmin
stepping cost about 100 s of the 133 s of an ``sp`` run at ss_cold (run
alone on this machine). The own rows op_fallbacks_BENCH count the lines
"Dynamic gmin stepping failed" in each run's log (``arrsteer.oplog``) and
hold every bench to 0. The attempts are listed below.

#. **Nodesets at the cold end.** ``benches/nodesets.py`` takes its guess at
   tt, -40 C and 1.62 V. ``sp`` at ss_cold went from 65 fallbacks and
   133 s to none and 27 s, with none in three mismatch samples, and the
   27 C points of every run still converge. ``chain``, ``func`` and
   ``trim16`` at tt and ss_cold have none once their nodesets carry the
   chain's node names. ``trim`` at tt and ff_hot (11 each) and ``trim16``
   at ff_hot (15) still fall back at the cold end. Which points fall back
   is erratic: at tt, -40 C, 1.62 V and code 0 the centring states 2 and
   7 converge and the other six do not, so the point is marginal for
   Newton's method rather than far from the guess.
#. **Solver options.** gminfactor, itl1 and itl2 up to 5,000, KLU, pivrel,
   noopiter, gshunt, gmin of 1e-10 and 1e-11 and reltol of 1e-5 clear no
   corner fully. gminsteps of 0 or 10 removes the log line and saves no
   time, so it would only hide the count, and it is not used.
#. **A guess per condition.** ``alterparam`` with ``reset`` does
   re-evaluate nodesets written as parameters, but ``reset`` also drops
   every ``alter`` and ``option temp``. A guess of every node from the
   exact solution at code 0 still fails at code 63 at ff.
#. **The g(T) stage's cascode bias.** The bias block alone at ff, -40 C,
   1.62 V converges directly with its cascodes' gates at VDD and by
   dynamic gmin stepping with them at NC, but the whole path still falls
   back, and in the control blocks alone the buffer and the DAC's VMID tap
   each bring it back. The cascodes were left at NB2.

#. **A small guess per point in the model's control decks.** The code
   inputs become parameters, and each point is set with ``alterparam`` and
   ``reset`` (which drops ``option temp`` and the supply's ``alter``, so
   both are set again after it). The guess covers only the loops'
   outputs, the beta multiplier's PB, the g(T) pair's drains CA and CB,
   and each DAC bit's driver and switch leg at its code, chosen for the
   point's temperature. A guess of every node taken at another code made
   it worse, and continuation through a ``dc`` sweep of the temperature or
   the supply raised the count at tt from 59 to 139, because points 20 mV
   apart still needed gmin stepping. The node voltages agree with the
   previous deck within 1 uV at reltol 1e-6. The model bench's count fell
   from 197, 215 and 163 to 15, 19 and 78 (tt, ss_cold, ff_hot) in the
   clean-clone run, all of them now in the mismatch deck or at ff_hot.

#. **The beta multiplier's cascode gate.** The span cell's mirror was
   suspected first: its pfet XMG9 has a threshold of 1.19 V at tt, -40 C,
   which leaves the cascode XMG13 near triode. With XMG9 and XMG10 made
   pfet_01v8_lvt, XMG13 has about 0.5 V of VDS, yet ``bias`` at ss_cold
   still fell back 54 times, so the mirror was not the cause. The beta
   multiplier with its start-up falls back on its own. It converges at
   every corner once the cascode XMN2C takes its gate from NB2 instead of
   NC, and also with the gate held by a fixed source anywhere from 0.65 to
   0.95 V, while a separate copy of NC or a separate diode at NB2's level
   still failed. Newton's method converges from the exact solution, so the
   failure lies on the gmin-stepping path from a poor start; why the NC
   gate leads it astray was not found. The gate is now on NB2. XMN2 then sits at 0.10 V of VDS
   instead of 0.15 V and the reference current fell by 1.75 %, so XR1 is
   L = 17.69 um, which restores it within 0.05 % from -40 to 105 C; XRF is
   unchanged (g = 0.2465 at tt, 27 C, 1.8 V). The nodesets and trim codes
   were made again (``make nodesets``, ``make trim-codes``). The span
   error is 1.19, 2.25 and 2.32 % at tt, ss_cold and ff_hot, and the sigma
   of the VRET drift over seeds 1 to 20 at tt is 1.19, 1.29, 1.47 and
   1.48 mV at the four ends (schematic, ``bias`` and the one-instance copy
   of section 4.5). In the clean-clone CI run of this step no operating point
   of any bench falls back at any corner or in any of ``sp``'s 60 mismatch
   samples, except one point in one mismatch sample of the model's control
   deck at ss_cold (seed 7) and one at ff_hot (seed 19), against 15, 19 and
   78 before. Both are single points among 20 samples of 9 conditions and
   every code, so they stand in the pending list with this count. Outside
   CI, 3 of 20 mismatch samples of the ``bias`` bench at tt still fall back
   at 5 points, so the reference is less marginal but not free of it.

#. **A fuller guess in the model's mismatch deck.** The two points that
   still fall back are -40 C, 1.62 V at code 63 in seed 19 at ff_hot and
   code 0 in seed 7 at ss_cold. Each converges with no gmin stepping at
   all from its own exact solution. A guess of the five R-2R ladder nodes
   from the code (the ideal ladder's node voltages, which match the
   transistor DAC within 3 mV) cleared seed 19 but made seed 18 fall back
   at ff_hot, and a guess of the reference's core nodes from tt cleared
   neither; both together gave seeds 18 and 7. Each variant ran the 20
   seeds' decks of all three corners, taken from the CI run
   (``build/oppoints/guess``). The points stay marginal and move between seeds,
   so no guess was adopted.

The span cell itself keeps little headroom at -40 C and 1.62 V: XMG7 and
XMG8 have 55 to 80 mV of VDS above VDSAT, XMG13 11 to 34 mV at VCTL =
0.10 V, and XMG11 is in triode on purpose (section 4.5). None of them sets
the convergence, as the lvt mirror showed, and they are left as they are,
because they set the cold end of g(T).

The guess does not change the converged node voltages (at 27 C two
guesses give every node within 1 uV at reltol 1e-6). S21 moved with the
guess anyway, by up to 0.25 deg, until the varactor fingers' Vds was
pinned away from exactly zero (section 8).

11.3 Run times of the sign-off
------------------------------

The run times of the clean-clone sign-off run (``.ci/run`` with an empty
HOME, 8 cores, 1443 s of wall time for the three configurations and the
tests) are given in the following table, from ``python3 doc/run_times.py``,
which takes each run's time from its folder's first and last file. A run's
time is its wall time with the other runs beside it, so it is larger than
the same run alone.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 14 16 16

   * - Configuration
     - Bench
     - Runs
     - CPU-minutes
     - Longest run (min)
     - Budget (CPU-min)
   * - arrsteer:buf_no_miller
     - stb
     - 3
     - 0.5
     - 0.2
     -
   * - arrsteer:dac_unit_length
     - dac
     - 3
     - 0.3
     - 0.1
     -
   * - arrsteer:logic_address_bit
     - logic
     - 1
     - 0.0
     - 0.0
     -
   * - arrsteer
     - bias
     - 3
     - 6.9
     - 2.5
     -
   * - arrsteer
     - bit
     - 3
     - 0.2
     - 0.1
     -
   * - arrsteer
     - buf
     - 3
     - 1.5
     - 1.4
     -
   * - arrsteer
     - chain
     - 3
     - 7.6
     - 3.9
     - <= 6
   * - arrsteer
     - cv
     - 3
     - 1.8
     - 0.7
     -
   * - arrsteer
     - dac
     - 3
     - 0.2
     - 0.1
     -
   * - arrsteer
     - flow
     - 1
     - 3.8
     - 3.8
     - <= 10 with logic
   * - arrsteer
     - func
     - 3
     - 21.2
     - 7.7
     - <= 30
   * - arrsteer
     - hybrid
     - 3
     - 0.7
     - 0.3
     -
   * - arrsteer
     - idd
     - 3
     - 0.2
     - 0.1
     -
   * - arrsteer
     - logic
     - 1
     - 0.0
     - 0.0
     -
   * - arrsteer
     - model
     - 3
     - 25.7
     - 10.0
     - <= 27
   * - arrsteer
     - settle
     - 3
     - 0.4
     - 0.1
     -
   * - arrsteer
     - sp
     - 63
     - 47.2
     - 1.4
     - <= 75
   * - arrsteer
     - startup
     - 3
     - 0.1
     - 0.0
     -
   * - arrsteer
     - stb
     - 3
     - 0.5
     - 0.2
     -
   * - arrsteer
     - trim
     - 3
     - 3.2
     - 1.3
     - <= 25 with trim16
   * - arrsteer
     - trim16
     - 3
     - 7.0
     - 3.2
     -
   * - arrsteer_bit180
     - chain
     - 3
     - 6.2
     - 3.4
     -
   * - arrsteer_loads
     - cv
     - 3
     - 1.8
     - 0.6
     -
   * - arrsteer_loads
     - sp
     - 3
     - 1.9
     - 0.9
     - <= 4 with cv
   * - total
     -
     - 126
     - 139.3
     - 10.0 (model, ff_hot)
     - <= 200

The sign-off takes 139.3 CPU-minutes over 126 runs, against 111.4 before the
accuracy work of section 13 and 338 before the sign-off time work. The
longest run takes 10.0 minutes, and on 2 cores that is about 70 minutes of
sign-off. ``model`` grew from 15.3 to 25.7 CPU-minutes with the chain's
bit and its sixteen-state trims, the 2000 scaled draws and the supply
sweeps of section 13.5; a first clean-clone run of this step gave 30.4
before the trim's candidates were searched for every state 0 at once and
each draw kept one tester measurement for both trims, which took 40 % off
the bench's Python time with the same figures. ``bias`` grew from 4.0 to
6.9 CPU-minutes with the larger cell. Because a run's time is its wall
time beside the others, every bench's figure also moves with the load of
the machine.

12 Trim-table register
======================

12.1 Design
-----------

``arrsteer_ctrl`` (``rtl/arrsteer_ctrl.sv``) has two clock domains. On SCK
are a 4-bit count, a 15-bit shift register, a 10-bit read word, the
table (16 entries of 7 bits) and the 3-bit configuration. A write commits
from the 15 received bits and SDI at the 16th edge, so the shift register
needs no 16th bit. The read word is loaded at the 6th edge of a read and
shifted out on SDO, so the received frame stays whole while it leaves.
The count and the read word are cleared by RSTB low or CSB high through
one AND gate, because a cut frame must not leave its count for the next
frame and SCK need not run while CSB is high. On LOAD are the ten output
flip-flops. The table and configuration are cleared by RSTB alone, and a
cut frame cannot reach them because a write commits only at the 16th
edge. The block has 154 flip-flops (112 table, 3 configuration,
10 output, 15 shift, 4 count, 10 read word).

Addresses 0 to 15 are decoded from bit 14 of the frame alone, which also
keeps Verilator's lint quiet with warnings fatal.

12.2 Logic benches
------------------

The ``logic`` bench (``benches/logic_bench.py``) compiles and runs two
Icarus testbenches. ``rtl/tb/arrsteer_ctrl_tb.sv`` holds a reference model
written from the frame format, not from the RTL. It first writes, reads
and loads the frames that ``arrsteer/table.py`` makes from
``tests/cases/table_case.json`` and checks the outputs against the model
and against the outputs that ``table.py`` expects, then runs 2,000
operations from seed 1. They include writes and reads of all 32 addresses,
frames cut at every bit, back-to-back frames, LOADs during frames that
write other entries, reads of address 17 and resets. Any change of the
outputs other than at LOAD or reset counts as a failure, and so does any
address, F180 state, CEN value or kind of frame that the run never
exercised. SCK runs at 20 ns with SDI changing on its falling edge, and
LOAD at no less than 110 ns and 40 ns after a write to what it loads. The
clean-clone CI run gave 0 failures in 2,224 checks. The reset test holds
RSTB low while every other input is unknown or moves at random between 0,
1 and unknown, and reads the 11 output bits 502 times; it gave 0 unknowns.

While the testbench was written, ten slips were planted by hand in copies
of the RTL, and each was caught: the address decoded one bit off, SDO one
edge late, a commit at the 15th edge, CSB not clearing the frame, F180 and
D swapped in the address 17 word, a wrong CEN for one state, unused
addresses reading 1, address 16 read as an entry, F180 left out of the
reset, and outputs changing on CSB rising. The reset test gave 10 unknowns
for a reset acting only on LOAD, and 1 for SDI reaching SDO in reset. The
first slip is the configuration's planted fault
(``tests/faults/logic_address_bit.patch``), which gave 1,124 failures.

12.3 Stock flow
---------------

``flow/run_flow.py`` runs the PDK's stock flow (ORFS, sky130hd) to the
final report on 2 threads, with every result under its run folder, then
times the routed design with OpenROAD at the slow and the fast Liberty,
one corner a session, and runs check_antennas. The installed OpenROAD has
no ``-corner`` option on ``report_worst_slack``, and signoff judges one
corner at a time, so one session a corner serves both. The flow's own
final report times both corners in one session and agrees on setup, and
on hold within 2 ps (0.1602 against 0.1624 ns at fast).

The host timing in ``flow/arrsteer_ctrl/constraint.sdc`` is that of
section 6.3 of the datasheet, with 0.2 ns of setup and 0.05 ns of hold
uncertainty, inputs driven by buf_4 and 50 fF on every output. The
figures of the clean-clone CI run are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Setup slack, slow / fast
     - 7.07 / 8.93
     - ns
   * - Hold slack, slow / fast
     - 0.62 / 0.16
     - ns
   * - Slack of the SCK to LOAD bound, worst of both ways and corners
     - 8.05
     - ns
   * - DRC and antenna violations
     - 0
     -
   * - Cells (fill and tap aside), flip-flops
     - 600, 154
     -
   * - Core area (60 % utilisation, density 0.70)
     - 12,466
     - um2
   * - Wall time, CPU time, with the other runs beside it
     - 239, 294
     - s

The worst setup path runs from SDI through the read-word multiplexer
into the read word, and the worst hold check is RSTB's removal at LOAD.
The first trial at 40 % utilisation gave a 19,271 um2 core, and 60 %
still routes without violations. A trial run before the last change of
the RTL's address decode gave 7.09 and 8.94 ns of setup and 0.64 and
0.16 ns of hold slack, with 574 cells.

12.4 Whole circuit through the register
---------------------------------------

``func`` drives the chain from the register. The stimulus
(``benches/func_stimulus.py``, written to ``build/cosim/`` by
``make cosim``) is a set of XSPICE digital vectors, so the 17 frames add
no analog breakpoints. RSTB rises at 10 ns, and the configuration and
entries 0 to 15 are written back to back from 20 ns to 5.47 us with the
carrier off. Entries 2k and 2k + 1 hold plateau k's code with F180 = 0
and 1. State 0 is loaded at 0.8 us, so that the chain settles from the
CEN step during the other writes. Each plateau then loads its code's
entry at its start and the F180 entry 1.496 us later. The ninth plateau
(code 63) needs two more entries, so entries 0 and 1 are written again
100 to 750 ns into the second plateau. The stimulus script refuses a
LOAD within two SCK periods of a write to what it loads, a pin change
during a carrier window, and writes that end after the first window. The
configuration frame's three CEN bits are set from the tester's choice
through DC sources that the control section alters.

Each output leaves d_cosim through a 200 ps bridge into the PDK's
sky130_fd_sc_hd__buf_2, supplied from the corner's VDD, which drives the
chain's input through the tester's series sources (0 V in the
transient). The chain's inputs then switch about 1.2 ns after LOAD, with
edges near 100 ps.

The register runs in Verilator (``ngspice vlnggen``), not Icarus. Icarus's
libvvp runs once per process, and every analysis, of which the tester's
measurement runs 129 before the transient, starts d_cosim afresh. The
Icarus run of the register is the ``logic`` bench.

The figures of ``func`` against the previous deck with pwl sources
through 1 kohm are given in the following table. Both decks were run
with ``signoff sim`` at each corner outside CI, on the same extraction
(loads extracted, bit and control blocks schematic), with the RTL before
its last change of address decode, which leaves the logic the same. The
clean-clone CI run gave the same steer_deg at every corner. The plateaus agree within 0.06 deg at tt, 0.17 deg at
ss_cold and 0.02 deg at ff_hot, with at least 94.8 time points a period in
each read window.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - steer_deg, register (deg)
     - steer_deg, pwl sources (deg)
     - Run time, register / pwl
   * - tt
     - 262.62
     - 262.62
     - 3.9 / 2.5 min
   * - ss_cold
     - 254.50
     - 254.50
     - 4.1 min / not run
   * - ff_hot
     - 272.05
     - 272.05
     - 4.8 / 5.4 min

``cover_deg`` is 360 deg and no operating point falls back at any corner.
The transient takes about 60 % longer than before, a quarter of it in the
ten buffers.
The waveforms of a debug copy of the deck at tt and ff_hot show all 18
settings at the chain's inputs within 0.55 mV of the rails, and CEN equal
to the tester's choice from the first LOAD.

13 Trimmed accuracy of the population
=====================================

The trim at 27 C, 1.8 V cannot see what a part does only at -40 C or
105 C, so the share of parts that hold their accuracy at the ends must
come from the design. This step set the budgets of the following table
at every corner, besides every row that was already met.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Budget
     - Figure
     - Row
   * - Nominal worst-end RMS of the eleven states, 2.5 deg or less
     - ``trim.rms_worst_deg``
     - trim_rms_nominal
   * - VRET tracking against supply, 3 mV/V or less at every temperature
     - ``bias.track_supply_max_mv_per_v``
     - vret_supply
   * - VRET tracking change to the four ends, 2 mV or less
     - ``bias.track_end_max_mv``
     - vret_centre
   * - VRET driver's mismatch alone, 0.98 of 200 draws within 4 deg
     - ``model.trim_yield_vret_only``
     - trim_yield_vret_only
   * - Every one of 2000 draws within 6 deg, control spreads x 1.37
     - ``model.yield_6deg``, ``model.yield16_6deg``
     - yield_6deg, yield16_6deg
   * - 0.95 of 200 draws within 4 deg (sixteen states)
     - ``model.trim16_yield``
     - trim16_yield
   * - Model against ``chain``, sixteen trimmed states within 4 deg at tt
     - ``model.agree16_deg``
     - agree16_deg

The cell changes for the nominal error are in section 4.6. This section
gives the levers tried in the model, the span cell, the model's
statistics and its chain, the operating points and the checks outside CI.

13.1 Levers in the model
------------------------

Each lever of the architecture's section 14 was first tried in the model,
on the 200 draws (seed 1) of a ``model`` run at each corner of the landed
design, by a one-off script that replays the run folder and changes the
drawn deviations or the nominal fits (``build/work/study/levers.py``, not
committed). The figures at tt are given in the following table: the share
within 4 deg with the VRET driver's mismatch alone and with all mismatch,
the share within 6 deg, and the 95th percentile of the worst-end RMS.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 12 14

   * - Variant
     - VRET alone, 4 deg
     - All, 4 deg
     - All, 6 deg
     - 95th pct (deg)
   * - as landed
     - 0.705
     - 0.665
     - 0.975
     - 5.27
   * - VR0 and g independent of supply
     - 0.810
     - 0.805
     - 0.985
     - 5.03
   * - VR0's 27 C offset x 0.5 (four times the area)
     - 0.710
     - 0.710
     - 0.985
     - 5.10
   * - drift of VR0 and g to the ends x 0.5
     - 0.840
     - 0.855
     - 1.000
     - 4.41
   * - g's deviation x 0.5 at every condition
     - 0.875
     - 0.860
     - 1.000
     - 4.30
   * - span scaled about the replica's own level
     - 0.720
     - 0.715
     - 0.990
     - 5.08
   * - ideal VRET trim in 2 mV steps
     - 0.735
     - 0.720
     - 0.995
     - 5.10
   * - independent of supply, and g x 0.5
     - 0.985
     - 0.995
     - 1.000
     - 3.63
   * - the same, and scaled about the replica's level
     - 1.000
     - 1.000
     - 1.000
     - 3.51

Within the VRET group, VR0's spread alone gives 0.885 and g's alone
0.725, and the nominal part's 3.39 deg left only 0.6 deg to the 4 deg
line. The supply dependence and g's spread are therefore the two levers
that count, and the area of the devices that set VR0's 27 C offset gains
nothing on its own. ff_hot needs g's spread at about 0.35 of its value.
A VRET trim set from the 27 C phases alone cannot find a part's offset
well enough: sliding the typical curve onto the measured codes estimates
it with 4.5 mV sigma against the 6.1 mV to be removed, because a buffer
offset slides the curve in the same way and g's spread stretches it. No
VRET trim was built.

13.2 Span cell and beta multiplier
----------------------------------

g's spread is set by the I2 cell and the beta multiplier's PB diode
(section 4.5.3). A per-device sensitivity (a one-instance copy of the
``bias`` bench's main instance, each gate moved by its own kit sigma)
gave the contributions to g's sigma at 27 C in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Before
     - After
   * - XMP2 (PB diode)
     - 0.0227
     - 0.0118
   * - XMT1
     - 0.0220
     - 0.0104
   * - XMT3
     - 0.0148
     - 0.0070
   * - XMT2
     - 0.0113
     - 0.0052
   * - XMT4
     - 0.0108
     - 0.0050
   * - XMP1
     - 0.0101
     - 0.0055
   * - root sum of squares, all devices
     - 0.0404
     - 0.0212

XMT1 to XMT4 and the PB diode XMP2 became four copies each of the old
device in a two-by-two series-parallel stack, so that W/L, the current
and g(T) stay. Scaling W and L by two instead took 40 % off g at 27 C.
A stacked XMP1 sent every operating point at ss, -40 C, 1.62 V to true
gmin stepping, so it is one W 16, L 4 device, which also cancels most of
the shift that the stacked diode caused in the other copies from PB.
XMT5 must match XMG11 and was kept. XRP is 354 um for the same g(T).
Over 60 seeds of the one-instance copy at tt, g's sigma at 27 C went from
0.0476 to 0.0222 and that of its change to the ends from 0.017 to 0.032
down to 0.008 to 0.013. The cost is 240 um2 more gate in 15 more
instances, no current (the bias block draws 39.7 against 40.1 uA), and a
VRET step 0.03 to 0.07 us faster. The single L = 2 copies of PB (IBUF,
NB2 and the replica current) now run 2.6 % high at -40 C, which moved
VRET's nominal change to the ends up by 0.35 to 0.65 mV.

13.3 The model's statistics
---------------------------

Each draw now takes every control parameter at every condition (eleven
parameters at 27 C, 1.8 V and the four ends) from one joint normal with
the covariance of the 20 mismatch samples, so that VR0 and g, which come
from the same devices, keep their correlation. A draw is a normal
combination of the centred sample vectors, which has exactly the sample
covariance and needs no factorisation of the singular 55 by 55 matrix.
Before, each parameter was drawn on its own across the five conditions.
The varactor fingers and DC blocks are drawn as before.

A sigma taken from 20 samples is known only to 0.79 to 1.37 times its
value (90 %), and a share of 0.998 is only 2.9 sigma one-sided. The own
row yield_6deg is therefore the share of 2000 draws within 6 deg at every
end with every control spread scaled by 1.37, the upper 95 % bound
(sqrt(19 / chi2(0.05, 19))), and its limit is every draw. The stretch
row trim_yield keeps the specification's 200 draws without the scaling,
and so do the group shares. The bench also prints the largest worst-end
RMS of the scaled draws (``trim_rms_max_deg``) and the share of the 200
draws within 6 deg (``yield_6deg_200``). The tests in
``tests/test_model.py`` recover a known covariance from many draws within
its sampling error, keep a correlated and an anti-correlated pair so at
every condition, draw from fewer samples than parameters, and refuse
garbled, ragged, non-finite or missing samples.

13.4 The chain in the model
---------------------------

The ``model`` bench lists the drawn bit and simulates its extraction
itself (``benches/model/bit.sp``): the bit's two-port S in both F180
states at 2.40, 2.45 and 2.50 GHz at the model's nine conditions, with
its Q-15 coils, F180 through its driver at the supply, and the chain's
route load at the bit's input read from ``cells/arrsteer360.spice``. The
chain's S is the full two-port cascade of the shifter and the bit. Each
draw is trimmed with the product's sixteen-state trim on the model's
27 C, 1.8 V measurement (the sixteen codes in F180 = 0 and the step codes
0, 21, 41 and 63 in F180 = 1), and its worst-end RMS over the sixteen
states is taken at the four ends. The rows are yield16_6deg (2000 scaled
draws, every one within 6 deg) and trim16_yield (200 draws, 0.95 within
4 deg).

The agreement with the transistors is taken on the chain itself: the
bench simulates the chain at the sixteen entries of the model's own
table in the tester's centring state (``benches/model/chain16.sp``,
about 8 s), and agree16_deg is the largest difference of their S21
phase at 2.45 GHz. It is printed at every corner and judged at tt.
A deck of the sixteen entries is used instead of ``chain.sp``, because
that deck includes the extracted loads by name. Evaluating each end at
the table's own codes, rather than at all 64, keeps the bench inside its
time budget with the 4,400 trims of a run.

13.5 Operating points
---------------------

The bias changes moved the model's control decks, whose guesses are
written by hand for the cell, to 6, 34 and 2 fallbacks to true gmin
stepping at tt, ss_cold and ff_hot; with the guess updated they counted
0, 1 and 2 (section 4.6.3). All of them were at -40 C, 1.62 V. In both
control decks that condition is now reached by a DC sweep of the supply
from 1.8 V in three steps of 60 mV, with the code inputs following the
supply (voltage-controlled sources behind the same 1 kohm), so that each
step starts from the last solution. On the nominal ff_hot deck of the
cell of section 4.6 this cleared the point at code 51 and gave the same
voltages to 1 uV, at about 0.4 s more per code at that condition. A
single step of 180 mV left two fallbacks. The mismatch deck of seed 12 at
ff_hot still fell back once on that cell, at code 63 on the first step
from 1.8 V, with steps of 90 and of 60 mV. With the span cell of section
13.2 the ``model`` bench counts no fallback at any corner in any of its
decks (``signoff sim`` runs under ``build/check/``, and the CI run of
section 13.7).

13.6 Checks outside CI
----------------------

The ``trim`` and ``trim16`` benches were run at tt with 12 mismatch
samples of seed 101, which CI does not run, before and after the changes
of sections 4.6 and 13.2, with the loads and the bit extracted. A scratch
configuration under ``build/work/`` (not committed) includes
``signoff/arrsteer.toml`` and adds one row with ``samples = 12`` on each
bench's worst-end figure, and was run as
``signoff sim build/work/mc.toml trim trim16 --corner tt --samples 12
--seed 101``. The worst-end RMS of the samples is given in the following
table beside the spread of the model's 200 draws at tt (the ``model``
bench before and after, same seed of draws).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure (deg)
     - Before
     - After
   * - trim, 12 samples: min, median, max
     - 2.39, 3.98, 4.85
     - 1.54, 2.21, 2.81
   * - model, eleven states: median, 95th percentile, max of 200
     - 3.51, 5.41, 8.96
     - 2.13, 2.97, 3.61
   * - trim16, 12 samples: min, median, max
     - 1.80, 2.28, 3.21
     - 1.03, 1.81, 2.34
   * - model, sixteen states: median, 95th percentile, max of 200
     - 2.52, 3.86, 5.21
     - 1.80, 2.44, 3.02

Twelve samples check the size of the spread only, not its tail. In both
cases the samples' median lies within 0.5 deg of the model's and their
largest value under the model's 95th percentile. Before the change, 6 of
the 12 ``trim`` samples were within 4 deg (the model gave 0.715 of its
draws) and 9 operating points of the 24 sample runs fell back to true
gmin stepping. After it every sample is within 4 deg and none falls back.
The ``model`` run before is from the model code of section 13.3 on the
landed cell, the one after from the same code on the final cell.

The ``bias`` bench was run again at the passive crossings of section 4.2
(``build/cross.toml``, run folders ``build/crossings/bias``, schematic):
the span error is 2.03 % at ss_rclow and 1.29 % at ff_rchigh, the supply
tracking 2.93 and 2.25 mV/V, and the change of VRET's tracking to the
ends 2.61 and 2.12 mV, with no fallback.

13.7 Results
------------

The figures of this step from the clean-clone run of ``.ci/run`` (section
2.1, loads and bit extracted, other blocks schematic, the model's figures
from its own block simulations) are given in the following table against
the run before it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, tt / ss_cold / ff_hot
     - Before
     - After
   * - trim: nominal worst-end RMS (deg)
     - 3.86 / 3.38 / 3.00
     - 1.44 / 1.84 / 1.69
   * - trim16: nominal worst-end RMS (deg)
     - 2.63 / 2.19 / 1.96
     - 1.53 / 1.41 / 0.97
   * - bias: track_supply_max_mv_per_v
     - 13.93 / 14.90 / 13.44
     - 2.45 / 2.56 / 2.45
   * - bias: track_end_max_mv
     - 3.88 / 3.15 / 5.22
     - 1.35 / 2.68 / 3.09
   * - model: share within 4 deg, VRET driver alone
     - 0.705 (tt)
     - 1.000 / 1.000 / 0.990
   * - model: trim_yield, 200 draws within 4 deg
     - 0.665 / 0.760 / 0.630
     - 1.000 / 1.000 / 1.000
   * - model: trim16_yield, 200 draws within 4 deg
     - 0.960 / 0.990 / 0.935
     - 1.000 / 1.000 / 1.000
   * - model: yield_6deg, 2000 draws at x 1.37
     - 0.893 / 0.922 / 0.837
     - 0.9995 / 0.9995 / 0.9995
   * - model: yield16_6deg, 2000 draws at x 1.37
     - 0.987 / 0.993 / 0.971
     - 1.0000 / 1.0000 / 1.0000
   * - model: largest worst-end RMS of the 2000 draws, eleven states (deg)
     - 12.7 / 11.6 / 13.8
     - 6.32 / 6.20 / 6.33
   * - model: 95th percentile of the 200 draws, eleven states (deg)
     - 5.27 / 4.95 / 5.61
     - 2.97 / 2.96 / 3.11
   * - model: agree_deg and agree16_deg (deg)
     - 0.26 and 0.25 (tt)
     - 0.33 and 0.32 (tt)
   * - model: gmin_fallbacks
     - 0 / 1 / 1
     - 0 / 0 / 0
   * - settle: t_settle_us
     - 0.86 / 1.45 / 0.69
     - 0.91 / 1.46 / 0.72
   * - idd: total_ua (tt)
     - 162.0
     - 161.6
   * - stb: pm_min_deg
     - 79.4 / 80.4 / 79.0
     - 76.4 / 77.7 / 75.3
   * - startup: t_start_us
     - 1.52 / 2.49 / 1.30
     - 1.59 / 2.58 / 1.62

The "before" figures of the model's shares at x 1.37 and of trim16_yield
come from the model code of section 13.3 on the landed cell (``model``
runs at the three corners outside CI), since the landed bench printed
neither. The DAC, buffer and varactor groups alone stay at 1.000. The
VRET driver's budget and every met row are met, the nominal error has
1.0 deg of margin under its 2.5 deg budget, and the operating points
of every bench converge without the fallback. Two budgets stay open in
the pending list: one of the 2000 scaled draws is over 6 deg at each
corner (section 9), and VRET's change to the ends at ss_cold and ff_hot
(section 4.6.3).
