======================================
arrsteer design review
======================================

1 Method
========

The architecture ("arrsteer architecture and budgets") was reviewed before
design work by reviewers who had only the specification, the architecture
and the locked limits. They worked concrete
cases through it by hand and with numpy nodal models of ideal elements,
and reported only faults they could show. A second reading of the
architecture found three more cases (R1 to R3 below). Each case is listed here with
the test or run that covers it. A run named here is a ``signoff sim``
or ``signoff run`` bench of ``signoff/arrsteer.toml`` with the drawn
loads extracted, unless it says schematic, and its figures are in the
design notes.

2 Findings
==========

The findings of the first review and their status are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The C-V transition widens with absolute temperature, so a trim at
       27 C with a fixed span misses by 10 to 20 deg RMS at -40 and 105 C.
     - serious, trim_rms
     - VRET follows VCTL with the span factor g(T) of the VRET driver,
       1 - g = (1 + h) T / 378 K - h (body effect included, R2).
     - ``cv`` prints the width at -40, 27 and 105 C; ``trim`` prints all
       four ends at every corner; variant ``g0`` (11.6 deg RMS at tt,
       against 4.61 deg).
   * - 2
     - 5 mV of VRET shift against VCTL after trim costs about 7.6 deg RMS.
     - serious, trim_rms
     - Centre tracking budget of 3 mV in total.
     - ``bias`` prints the tracking error against temperature and
       supply; ``trim`` four ends.
   * - 3
     - The replica's current into the unbuffered ladder tap moves VMID by
       over 100 mV.
     - serious, trim_rms
     - VMID is sensed at a gate by a follower that holds the replica's
       source.
     - ``bias`` prints VMID with and without the replica; ``stb``
       includes the follower loop.
   * - 4
     - The hybrid's two-pass loss peaks near Gamma = +1, and the load arc
       crosses it.
     - serious, insertion_loss, loss_variation
     - DC block and trimmed hybrid port capacitors rotate the arc (R1);
       channel-resistance estimate kept in every bench.
     - ``hybrid`` round the circle at every corner; ``sp`` at ff_hot.
   * - 5
     - The kit's varactor model is quasi-static, so .sp shows no channel
       resistance and overstates Q.
     - serious, insertion_loss
     - Estimate L / (12 W mu Cox Vov) in series with each varactor in the
       top cell, with mu's temperature dependence.
     - ``cv`` prints model Q and hand Q side by side; variant
       ``no_estimate`` of ``sp`` (0.77 dB less loss at tt, loads extracted).
   * - 6
     - MIM density moves by +-11.5 %, which detunes the hybrid by 5.5 %.
     - serious, return_loss, insertion_loss
     - 3-bit centring bank on every port node of the hybrid, set once at
       test (case C1 below).
     - ``hybrid`` at densities 0.89, 1.0 and 1.115 in every state; ``sp``
       at every corner in the state the trim chooses.
   * - 7
     - An 18 dB hybrid term and a 25 deg load-to-load error add to 9.3 dB
       of return loss.
     - serious, return_loss
     - Matched loads in one drawn cell; return loss budgeted with
       reflecting loads (R3).
     - ``sp`` with 20 mismatch samples; variant ``load_offset`` (load B's fingers 3.3 % narrower,
       16.4 dB at tt on the schematic loads, against 17.9 dB).
   * - 8
     - A 255 deg range read end to end prints -105 deg, as does a broken
       circuit.
     - serious, function
     - The carrier phase is tracked over nine code plateaus and unwrapped.
     - ``tests/test_carrier.py`` (255 and 105 deg in both orders);
       ``func``.
   * - 9
     - Eight evenly spaced trim codes with linear interpolation leave
       5.8 deg RMS.
     - serious, trim_rms
     - Sixteen codes at equal steps along the curve, monotone PCHIP fit.
     - ``tests/test_trim.py``; ``trim`` prints its 27 C residual.
   * - 10
     - The lvt pfet input pair may run out of range near 0.8 V at ss_cold.
     - open, settling
     - Input pair near weak inversion with its well on VDD.
     - ``buf`` DC transfer at ss_cold up to 0.80 V.
   * - 11
     - A bias-resistor bound counting the DC block as shunt capacitance
       allows 1.1 kohm.
     - minor
     - Rbias = 40 kohm, 140 ns with the node capacitance.
     - ``sp``; variant ``rbias_20k`` (0.05 dB more loss at tt).
   * - 12
     - A slew-rate budget for VCTL exceeds the buffer's current share.
     - minor
     - Output stage sink budgeted (90 uA).
     - ``settle`` at ss_cold, 63 to 0.
   * - 13
     - Counting the section's shunt capacitance again would demand r = 17.
     - minor
     - Fixed node capacitance absorbed into the section.
     - ``cv`` and ``sp``.

3 Second reading
================

The cases of the second reading are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - A series DC block cannot rotate an open load, so the code where the
       section resonates stays at Gamma = +1, where the path loses 7.3 dB.
     - serious, insertion_loss
     - The hybrid's capacitors at P2 and P3 are 0.6 pF smaller than the
       branch-line values. Their missing susceptance and the 2 pF block
       rotate the arc together.
     - ``sp`` (insertion_loss row): 6.76 dB at tt.
   * - R2
     - The varactor's body effect (VSB = VCTL) adds h = dVth/dVSB to the
       span, so 1 - g = T / 378 K does not track temperature.
     - serious, trim_rms
     - Target 1 - g = (1 + h) T / 378 K - h, h taken from the kit at VMID.
     - ``bias`` prints h and the error of 1 - g against the target.
   * - R3
     - Off centre, identical reflecting loads return part of the wave to
       the input, so the hybrid's return loss falls well below its
       matched value.
     - serious, return_loss
     - None yet. The project's own row ``hybrid_return_loss`` holds it.
     - ``hybrid`` prints the return loss with reflecting loads in the best
       centring state at the corner's density (own row
       ``hybrid_return_loss``, 14.87 dB at ss_cold against 9.09 dB before
       the bank).

4 Review of the first cut
=========================

The first cut was read as netlists and run at the three corners and at a
few more conditions, the RF path's loss was studied with its passive values
re-optimised for the worst corner, and the centring bank added to the plan
was searched for faults. The cases and their status are given in the
following table. The figures named here are in the design notes, sections
2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - C1
     - The MIM density moves -11 % and +11.5 % against fixed coils, which
       adds 1.83 and 1.16 dB to the loss of typical. Passive values alone
       reach only 7.58 dB at ff_hot.
     - serious, insertion_loss, loss_variation
     - 3-bit centring bank on the hybrid's port nodes, chosen at test;
       three recorded attempts on the loss.
     - ``sp`` at every corner in the trim's state; design notes,
       section 3.3.
   * - C2
     - The trim bench took its measurement codes from the part's own
       64-code curve, which a tester does not have.
     - serious, trim_rms
     - Sixteen codes fixed from the typical design table
       (``benches/trim_codes.inc``, written by ``benches/trim_codes.py``);
       the trim sees only the part's phases at those codes.
     - ``trim`` at every corner; ``tests/test_state.py``
       (``test_codes_from_typical_trim_a_different_part``).
   * - C3
     - The return-loss row with 20 samples judged the typical samples
       only.
     - serious, return_loss
     - The locked row now runs 20 samples at every corner.
     - ``return_loss`` row, 60 samples.
   * - C4
     - The kit's body resistance is per instance, so a varactor's Q
       depends on how it is split into instances.
     - serious, insertion_loss (extracted)
     - One schematic instance per drawn finger, as Magic extracts;
       substrate tap ring round every array. Magic's lumped source
       junction is spread per finger by ``layout/junctions.py``.
     - ``cv`` prints each drawn varactor's Q beside the schematic
       varactor's; schematic against extracted table.
   * - C5
     - Small units with small switches leave too much off capacitance, so
       the ratio is 1.16 where 1.25 is needed.
     - serious, insertion_loss
     - About 1.0 pF of units per node, switches of about 900 um per pF
       (the measured on resistance is 750 to 980 ohm um), off drains held
       at VDD through res_high_po.
     - ``hybrid`` at the three densities in every state (ratio 1.25 and
       steps under 3.8 %).
   * - C6
     - A loss taken at 2.45 GHz alone ranks under-capacitive states best.
     - serious, insertion_loss, loss_variation
     - The trim chooses by the worst loss at 2.40 and 2.50 GHz over its
       measured codes, ties to the better match.
     - ``tests/test_state.py`` (known answer, two states in both orders,
       a tie, garbled input); ``sp`` prints the chosen state.
   * - C7
     - Even a perfect bank leaves ff_hot near 7.0 dB.
     - serious, insertion_loss
     - The varactors split per finger, the section coil at 4.71 nH and
       the DC block at 2.26 pF bring typical under 6.45 dB.
     - ``sp`` at typical; design notes, section 3.3.
   * - C8
     - A post script cannot set the trim's state before the sweep, and two
       ngspice runs need not draw the same mismatch.
     - serious, every row of ``sp``, ``trim``, ``func``
     - One ngspice run simulates the 27 C, 1.8 V measurement in every
       state, calls the product's state choice, and runs the corner in
       the chosen state (``benches/tester.inc``).
     - ``sp``, ``trim`` and ``func`` print the state per corner and
       sample; ``tests/test_state.py`` (run folder cases).
   * - C9
     - Off drains at 0 V swing 0.23 V at 0 dBm and forward-bias at ff_hot.
     - minor
     - Off drains held at VDD through res_high_po.
     - ``hybrid`` (off capacitance at the drain bias).
   * - C10
     - The switch Q budget held at typical only.
     - minor
     - Switches sized for Q 50 at every corner.
     - ``hybrid`` prints the switch Q at every corner (69 at ss_cold and
       ff_hot, 53 at ff with res and cap high; 47 at ss, 105 C, 1.62 V,
       which is no sign-off corner).
   * - C11
     - The design notes cited the plan page.
     - minor
     - Every fact is stated in the project's own terms.
     - Reading of ``doc/design_notes.rst``.

5 Review of the signed-off macro
================================

The signed-off macro was read again as netlists, and its sign-off run was
read sample by sample: the model's trimmed error per draw, the range that
each mismatch sample of ``sp`` prints, and ``sp`` at six more conditions
inside the specification's ranges with the loads extracted. The cases and
their status are given in the following table. The figures named here are
in the design notes, sections 2, 4.5, 5.5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - E1
     - In the model's 200 mismatch draws only 0.805 (tt), 0.825
       (ss_cold) and 0.760 (ff_hot) of the parts held the eleven states
       within 6 deg at every end, and the ``trim`` bench with 12 seeded
       samples at tt had 3 of 12 over 6 deg. The VRET centre drifted 3.6
       to 4.5 mV sigma against the 3 mV budget, and near-equal trim tables
       split at the ends.
     - serious, trim_rms for the population
     - A g(T) stage with a fifth of the drift (1.1 to 1.5 mV), a follower
       with half the 27 C offset, and a trim that prefers the table whose
       error changes least when the curve slides and stretches. The share
       within 6 deg is now 0.975 at tt, 0.985 at ss_cold and 0.975 at ff_hot (model), short of the 0.99 aim, and it
       stands in ``signoff/pending``.
     - Own row ``yield_6deg`` of the ``model`` bench at every corner;
       ``tests/test_trim.py`` (two tables in both orders, a tie, the
       robust pick); ``trim`` with 4 seeded samples at tt outside CI
       (design notes, section 6.8).
   * - E2
     - The 20 mismatch samples of ``sp`` at ss_cold gave a range of 237.8
       to 246.0 deg, and 4 of them were under 240 deg.
     - serious, phase_range for the population
     - Varactors at L = 0.55 um with 46 fingers and less source-drain
       metal over the gates: 253.2 deg nominal at ss_cold, 1.8 deg under
       the 255 deg budget at the price of 0.24 dB at ff_hot.
     - Own row ``phase_range_mismatch`` on the return-loss row's 20
       samples at every corner (248.2 deg at worst, ss_cold).
   * - E3
     - ``.ci/run`` wrote its sign-off logs at the project's root and
       installed unpinned Python packages.
     - minor
     - Logs in ``build/``, packages pinned in ``requirements.txt``.
     - ``.ci/run`` on a clean clone.

6 Review of the 180 deg bit, the chain and the sign-off time
=============================================================

The plan for the switched 180 deg bit, the chain and the trim-table
register was given, with the specification, the locked limits and the
built project's figures, to one reviewer who had no part in it. The
sign-off time budget was reviewed in the same way against the run folders
of a clean-clone sign-off. The cases that bear on the bit, the chain and
the sign-off time, and their status, are given in the following table.
The register's cases are in section 7. Figures named here
are in the design notes, sections 10 and 11.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D1
     - With F180 = 1 at ff_hot a high-pass tee lost 1.36 to 1.67 dB
       against a 1.3 dB bit budget, with 0.48 to 0.54 dB of imbalance,
       because each Q-15 coil costs 2/Q and the tee has no shunt element
       to absorb the switches' capacitance.
     - serious, bit loss and chain loss
     - Low-pass and high-pass pi, coil loss counted as 2/Q, the bit
       budget at 1.5 dB and the chain at 8.2 dB. The pi pair is detuned
       (section 10.2) and the switches are split in 76 um groups: worst
       bit loss 1.42 dB, imbalance 0.18 dB (schematic).
     - ``bit`` at every corner with own rows bit_loss, bit_imbalance,
       bit_return_loss_in and _out, bit_step_drift; ``chain`` with
       chain_loss and chain_loss_variation; ``bit`` once at the four
       crossings outside CI.
   * - F1
     - ``func`` was set by its transient, 862 s at tt, with 70 % of its
       time points in the nine carrier windows, so a second arc of nine
       plateaus would have taken a run to 28 to 30 minutes.
     - serious, run budget and function rows
     - Both bit states inside each code plateau, sharing one settling of
       the DAC, and tolerances switched around each window, tight only
       where the phase is read. Every plateau within 0.44 deg of the old
       deck at tt.
     - ``func`` before and after at tt (section 11.1); run times of the
       clean-clone sign-off (section 11.3).
   * - F2
     - At -40 C and 1.62 V the operating points fell back from dynamic to
       true gmin stepping at every corner, in ``sp``, ``trim``, ``bias``
       and the model's control decks.
     - serious, sign-off time
     - Nodesets taken at -40 C and 1.62 V, and nodesets on the chain's own
       node names. The beta multiplier's cascode takes its gate from NB2
       rather than from NC, with which the reference fell back on its
       own. No bench falls back any more, except one
       point in one mismatch sample of the model's control deck at
       ss_cold and one at ff_hot, which stand in ``signoff/pending``
       (design notes, section 11.2).
     - Own rows op_fallbacks_BENCH, one for each bench, each at most 0.
   * - F3
     - With the chain, the second arc, the sixteen-state ends over 64
       codes and the flow, the sign-off would take 218 to 260
       CPU-minutes against 200.
     - serious, sign-off time
     - The trim table is chosen during the run, so the ends simulate only
       the table's codes, and the post script chooses it again from the
       same measurement and refuses other codes. The sixteen-state trim
       has its own bench, ``trim16``, and is kept out of ``chain``.
     - ``tests/test_trim_post.py`` (a run with an extra code refused);
       CPU-minutes per bench in section 11.3.
   * - F4
     - Nothing enforced the 15-minute run budget, and two runs over it
       passed unnoticed.
     - minor
     - None as a gate, because a run's wall time on a shared machine
       moves with its load. The run times are read from the clean-clone
       run folders and recorded.
     - Section 11.3.
   * - F5
     - The bit step sits at the wrap of a phase in [-180, 180): 180.3 deg
       read as -179.7 deg, which fails the step budget and opens a false
       gap of -297.7 deg in the overlap.
     - serious, chain figures and bit step budget
     - The step is taken modulo 360 in [0, 360) (``arrsteer.chain.step_deg``).
     - ``tests/test_chain.py``: steps of 179 and 181 deg, the overlap in
       both orders of the arcs, a gap, garbled input.
   * - D5
     - The bit's own configuration lists the bit alone, so a chain deck
       that includes the loads' schematic judges them as schematic (range
       253.9 deg at ss_cold against 242.1 deg extracted, an overlap 12 deg
       too kind) while the row says extracted.
     - minor, phase_range_360 on the drawn bit
     - ``benches/chain.sp`` includes the loads' extracted netlist, which
       signoff replaces with the same netlist wherever the loads are
       listed.
     - ``chain`` at ss_cold in both configurations of the clean-clone CI
       run: 360 deg of range and 67.4 deg of overlap in each.

7 Review of the trim-table register
===================================

The same review covered the register's plan. Its cases and their status
are given in the following table. The figures are from the ``flow`` and
``logic`` benches of the clean-clone CI run (section 6 of the datasheet).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D2
     - With ``set_clock_groups -asynchronous`` between SCK and LOAD,
       OpenSTA leaves every path between them untimed, set_max_delay
       included, so a failing path from the table to the output register
       reads as slack INF.
     - serious, logic slack rows
     - No clock groups. The paths between SCK and LOAD are bounded both
       ways with ``set_max_delay 20 -ignore_clock_latency`` and their hold
       checks removed with ``set_false_path -hold``. The datasheet keeps
       LOAD two SCK periods clear of a write to what it loads.
     - ``flow`` prints ``sck_to_load_slack_ns`` (8.05 ns) and refuses a
       run whose crossing reports no path or no max_delay bound;
       ``tests/test_flow.py``.
   * - D3
     - The stock sky130hd platform defines only the typical Liberty, so a
       flow with CORNERS = slow fast stops at its first read_liberty.
     - serious, every flow row
     - The design's configuration sets SLOW_LIB_FILES and FAST_LIB_FILES
       to the PDK's ss_100C_1v60 and ff_n40C_1v95 Liberty.
     - ``flow`` times the routed block at both corners, one corner a
       session: setup 7.07 and 8.93 ns, hold 0.62 and 0.16 ns.
   * - D4
     - The register holds about 145 flip-flops, not 130.
     - minor
     - Counted in the plan as about 150. The block has 154: a 10-bit read
       word beside a 15-bit shift register, in place of one 16-bit shift
       register, so that the frame received stays whole while the word read
       leaves on SDO.
     - ``flow`` prints ``flip_flops`` (154) and ``core_area_um2``
       (12,466 um2).

8 Review of the population's accuracy, the hybrid's drawn core and standby
=========================================================================

The plan for the trimmed accuracy of the population, the hybrid's drawn
core and a standby mode was given to one reviewer who had no part in it,
with the rest of the plan, the specification and the project. The
reviewer worked from the cells, decks, model code and design notes and by
hand arithmetic, and ran no simulation. Its cases and their status are
given in the following table. G1 to G4 guard the drawn core and standby,
which are not built yet, so no test or run covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - G1
     - In standby the DAC's VMID divider (XM0 to XM5 and XMT) still runs
       from VREFH to VREFL at about 2.9 uA whatever the code, so I(VREFH)
       alone misses the 1 uA standby budget by about three times.
     - serious, standby current
     - A switch at the divider's VREFL end, opened in standby.
     - Not built yet. The ``standby`` bench's current at every corner
       will cover it.
   * - G2
     - The gate pulls take NB2 low, which turns XMS2 off. The always-on
       pull-up chain (XMS1A to XMS1D) then raises SU, and XMS3 pulls PB
       down against the standby pull, which is a crowbar current or a
       restart of the reference inside standby.
     - serious, standby current and mode change
     - SU pulled to VSS in standby and the chain's top gate driven from
       STBY. The reference must be shown to restart on STBY falling at
       every corner.
     - Not built yet. The ``standby`` bench's current in standby and the
       reference current after each of two wake-ups will cover it.
   * - G3
     - Magic gives every finger its own instance (382 nfet instances in
       the extracted bit against 22 in its schematic), and the kit's body
       resistance is fixed per instance, so the bank's 28 switches would
       become 672 fingers with a loss that moves for no physical reason and
       a device count that slows every RF bench.
     - serious, loss model and sign-off time
     - The extracted netlist is brought back to one instance per drawn
       tap ring, as the schematic splits the switches, for the core and
       for the bit.
     - Not built yet. The bit's figures before and after the step and the
       CPU-minutes per bench will cover it.
   * - G4
     - The plan set 6.7 dB and 255 deg for the core step, which the design
       already misses (6.75 dB at ff_hot, 253.8 deg at ss_cold), and a
       capacitance-only extraction cannot see the port feeds' resistance
       (0.2 ohm against a 3 pF port capacitor is a Q of about 100 and
       about 0.2 dB).
     - serious, loss budget
     - The budgets are restated against the design (6.85 dB or less,
       250 deg or more, the 7 dB row unchanged), and the feed and VSS
       return resistance from the drawn squares are carried as estimate
       resistors in ``arrsteer_hybrid``.
     - Not built yet. ``sp`` at every corner with the core extracted and
       the estimates in will cover it.
   * - G5
     - A share of 0.998 of 2000 draws is only 2.9 sigma one-sided, a sigma
       from 20 samples is known only to 0.79 to 1.37 times its value, and
       the model drew each control parameter on its own, which dropped the
       correlation of VR0 and g.
     - serious, yield claim
     - Every control parameter at every condition is drawn from one joint
       covariance of the 20 samples, and the own rows yield_6deg and
       yield16_6deg ask every one of 2000 draws to hold 6 deg with each
       control spread scaled by 1.37.
     - The ``model`` bench's shares at every corner of the clean-clone CI
       run; ``tests/test_model.py`` recovers a known covariance, keeps a
       correlated and an anti-correlated pair, and refuses garbled samples.
