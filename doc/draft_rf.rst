========================================
arrsteer RF path: centring bank and loss
========================================

1 Centring bank
===============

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
ss_cold and ff_hot, and 1108 ohm um at ss, 105 C, 1.62 V. The architecture's
520 ohm um is optimistic, so the 650 um per pF first proposed gives Q 43 at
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

2 Hybrid bench
==============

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

3 Insertion loss attempts
=========================

Every figure in this section comes from the whole-path ``sp`` bench on the
schematic, every block transistors, with
``signoff sim signoff/arrsteer.toml sp --corner CORNER --samples 0 --out
build/NAME``. Runs in a state other than the committed default (state 4)
were made with the CEN sources of a local, uncommitted copy of
``benches/sp.sp`` set to that state. The figures are the worst over
2.40 to 2.50 GHz and all 64 codes. Before the attempts, with the varactors
split one instance per finger and the first-cut hybrid, the loss was 6.06,
6.82 and 7.96 dB at tt, ss_cold and ff_hot.

3.1 Passive values for the worst corner
---------------------------------------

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

3.2 Centring bank with the loads re-optimised
---------------------------------------------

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

3.3 Loss at typical
-------------------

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

4 Design failures
=================

The failures met in this work, each with its cause and fix, are listed
below.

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
