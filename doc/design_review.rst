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
or ``signoff run`` bench of ``signoff/arrsteer.toml`` on the
schematic, and its figures are in the design notes.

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
       four ends at every corner; variant ``g0`` (20.3 deg RMS at tt).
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
       ``no_estimate`` of ``sp`` (0.45 dB less loss at tt).
   * - 6
     - MIM density moves by +-11.5 %, which detunes the hybrid by 5.5 %.
     - serious, return_loss, insertion_loss
     - None yet: the loss rows miss at ss_cold and ff_hot and stand in
       the pending list.
     - ``hybrid`` at ss_cold and ff_hot; ``sp`` at every corner.
   * - 7
     - An 18 dB hybrid term and a 25 deg load-to-load error add to 9.3 dB
       of return loss.
     - serious, return_loss
     - Matched loads in one drawn cell; return loss budgeted with
       reflecting loads (R3).
     - ``sp`` with 20 mismatch samples; variant ``load_offset`` (10 deg
       between the loads, 16.6 dB at tt).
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
     - ``hybrid`` prints the return loss with reflecting loads.
