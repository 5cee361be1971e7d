======================================
arrsteer design notes
======================================

1 Design
========

arrsteer is a reflection-type phase shifter. A lumped branch-line hybrid
splits RFIN between its through and coupled ports (P2, P3), each closed by
the same three-varactor load, and the two reflections recombine at the
isolated port (RFOUT). The phase of S21 follows the loads' reflection phase.
Every figure in this note comes from the schematic; no block is drawn yet.

The load is the multi-varactor load of the thesis on new topologies of power
dividers, baluns and phase shifters (Chapter IV, sections IV.1.3 and IV.2):
a varactor C at the port node A1, a lumped 120 ohm, 40 deg section (5.01 nH),
and 2C at the far node A2. Because the kit's varactor is quasi-static, its
channel resistance is an explicit estimate in series with each varactor
(section 2.1). The main sizes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Value
     - Reason
   * - Varactor unit
     - nfet_01v8, L = 0.5 um, W = 250 um (50 x 5 um)
     - L sets Q against ratio: the hand Q is 32 at 27 C and 22 at 105 C
       (above the budget of 20), with a C ratio of 4.4 to 5 over the full
       C-V. Three units per load, one at A1 and two at A2.
   * - DC block
     - 2.0 pF MIM per load
     - With the hybrid's trimmed port capacitors, rotates the arc so that
       the range is 264 to 283 deg at every corner.
   * - Hybrid port capacitors at P2, P3
     - 2.54 pF, 0.6 pF under the branch-line value
     - A series block alone cannot move the code where the load is open
       off Gamma = +1 (review case R1).
   * - Bias resistors
     - res_high_po, 40 kohm, one per RF node
     - Above 20 kohm for the RF node, 140 ns with the node capacitance.
   * - VRET bypass
     - 15.1 pF MIM per load
     - Over ten times the largest varactor of its group (1.45 pF).
   * - Channel-resistance estimate
     - 1.95 ohm per unit at 27 C, temperature terms from mu
     - L / (12 W mu Cox Vov) at Vov = 0.35 V above the C-V centre, mu Cox
       from the ``cv`` bench.
   * - DAC unit resistor
     - res_high_po 40 kohm
     - The worst ladder current, 0.551 V / R at code 21, must stay under
       20 uA, so the DAC output impedance is 40 kohm, not 9 kohm.
   * - Buffer
     - lvt pfet pair W = 40, L = 1; 90 uA output sink; Cc = 3 pF
     - Input range to 0.80 V at ss_cold, UGBW above 2 MHz with the bias
       current 30 % low.
   * - Span scaling g(T)
     - Gilbert gain cell, tail current zero near 105 C
     - 1 - g = (1 + h) T / 378 K - h with h = 0.185 from the kit.

The top cell holds the section coils, the channel-resistance estimates and the
estimated wire loads, because they are ideal elements. Three ports were added
to the architecture's lists so that the stability bench can open every loop:
INN of ``arrsteer_buf`` (tied to OUT in the top), VRETS and VREPLS of
``arrsteer_bias`` (tied to VRET and VREPL). ``arrsteer_loads`` carries the
varactors' source-drain nets (A1V, A2V, B1V, B2V) as ports, so that the
estimates stay outside the cell that will be drawn. The hybrid instantiates
its own four coils, and the top the two section coils.

2 Results
=========

2.1 Whole circuit
-----------------

The rows of the specification and the project's own rows, from
``signoff run signoff/arrsteer.toml`` on the schematic, are given in the
following table. Every block is transistors in these runs, and the code
reaches the loads through the DAC, the buffer and the bias.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - phase_range (deg)
     - >= 240
     - 271.2
     - 264.4
     - 282.9
   * - insertion_loss (dB)
     - <= 7
     - 6.77
     - 7.70 (missed)
     - 8.74 (missed)
   * - loss_variation (dB)
     - <= 3
     - 1.21
     - 2.63
     - 3.49 (missed)
   * - return_loss (dB; tt is the worst of 20 mismatch samples)
     - >= 10
     - 17.94
     - 11.25
     - 12.82
   * - trim_rms (deg)
     - <= 6
     - 4.92
     - 3.06
     - 3.21
   * - settling (us)
     - <= 2
     - 0.81
     - 1.28
     - 0.71
   * - supply_current (uA)
     - <= 210
     - 164.4
     - n/a
     - n/a
   * - function_tt, function (deg)
     - >= 240
     - 267.9
     - 263.6
     - 285.4
   * - stability (deg)
     - >= 45
     - 79.8
     - 80.7
     - 78.6
   * - startup (us)
     - <= 5
     - 1.41
     - 2.30
     - 0.96
   * - hybrid_return_loss (dB)
     - >= 10
     - 15.42
     - 9.09 (missed)
     - 10.51
   * - span_scaling (%)
     - <= 3
     - 3.36 (missed)
     - 2.24
     - 5.24 (missed)

The curves of S21 phase and insertion loss against code at 2.45 GHz
(``doc/phase_vs_code.png``, ``doc/loss_vs_code.png``) are drawn by
``doc/plot_sp.py`` from the same run's Touchstone files.

2.2 Block benches
-----------------

Each block bench was run at tt, ss_cold and ff_hot with
``signoff sim signoff/arrsteer.toml BENCH --corner CORNER`` (``make cv``
and so on), on the schematic. The varactor's C-V, from ``cv``, is given in the
following table (a two-finger slice at VSB = 0.45 V, corner tt; ss_cold and
ff_hot move the centre by +13 and -19 mV and the widths by under 2 %).

.. list-table::
   :header-rows: 1

   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - C-V width, 20 to 80 % (mV)
     - 250
     - 314
     - 389
   * - C-V centre, VGS (V)
     - 0.572
     - 0.507
     - 0.428
   * - C ratio over the full sweep
     - 4.74
     - 4.53
     - 4.37
   * - Model Q at the code-0 end
     - 213
     - 214
     - 216
   * - Hand Q, 12 mu Vov / (w L^2)
     - 48.5
     - 31.9
     - 22.4

The width scales as 0.79 and 1.24 of its 27 C value, against 0.78 and 1.26
for absolute temperature, which is the cause of finding 1. The model's Q is
seven to ten times the hand estimate, which is why the estimate is kept in
every bench.

The hybrid alone with lossless loads round the circle (``hybrid``) and the
control blocks are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hybrid two-pass loss round the circle, min to max (dB)
     - 1.29 to 4.33
     - 1.66 to 4.66
     - 1.05 to 4.33
   * - hybrid return loss, matched loads (dB)
     - 19.7
     - 13.0
     - 15.5
   * - hybrid return loss, reflecting loads (dB)
     - 15.4
     - 9.09
     - 10.5
   * - DAC INL / DNL (LSB)
     - 0.095 / 0.055
     - 0.080 / 0.049
     - 0.106 / 0.061
   * - DAC ladder current, worst code (uA)
     - 16.6
     - 15.2
     - 18.4
   * - DAC switch Ron / (R/200)
     - 0.51
     - 0.73
     - 0.60
   * - buffer output at 0.80 V and 0.10 V input (V)
     - 0.7999 / 0.1003
     - 0.7999 / 0.1002
     - 0.8000 / 0.1008
   * - buffer PM (deg) / UGBW (MHz)
     - 98.5 / 3.48
     - 104.6 / 3.76
     - 93.5 / 3.08
   * - buffer settling into the loads (us)
     - 0.81
     - 0.99
     - 0.66
   * - buffer supply current (uA)
     - 110.6
     - 107.1
     - 114.0
   * - bias: h = dVth/dVSB at VMID
     - 0.185
     - 0.185
     - 0.186
   * - bias: VRET - VMID less the C-V centre, 27 C (mV)
     - 29.2
     - 23.9
     - 36.7
   * - bias: tracking drift after trim, worst (mV)
     - 3.48
     - 4.37
     - 4.58
   * - bias: 1 - g at -40 / 27 / 105 C
     - 0.567 / 0.766 / 0.999
     - 0.558 / 0.750 / 0.997
     - 0.581 / 0.791 / 1.000
   * - bias: 1 - g error, worst (%)
     - 3.36
     - 2.24
     - 5.24
   * - bias: VMID with and without replica, -40 and 105 C (V)
     - 0.4495, 0.4495
     - 0.4495, 0.4495
     - 0.4495, 0.4495
   * - bias: VRET headroom, -40 C, 1.62 V, VCTL 0.80 V (V)
     - 0.41
     - 0.39
     - 0.43
   * - bias: PM follower / VRET driver (deg)
     - 99.7 / 78.7
     - 100.5 / 79.4
     - 98.6 / 77.8
   * - bias: block current, 27 C (uA)
     - 40.4
     - 36.2
     - 46.9

The buffer's offset with mismatch was run once outside signoff: the generated
``run.sp`` of ``buf`` at tt, with ``MC_MM_SWITCH=1`` and seeds 1 to 20, in
signoff's simulator mode. Its sigma is 1.68 mV (range -3.49 to +2.01 mV).

2.3 Recorded variant runs
-------------------------

A variant is a patch in ``benches/variants/`` applied to a copy of the project
(``make variant VARIANT=NAME BENCH=BENCH``). The runs at tt are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Variant
     - Bench
     - Result, against the design
   * - ``g0``: span scaling off
     - ``trim``
     - worst end 20.3 deg RMS (-40 C, 1.62 V), against 4.92 deg. The 27 C
       residual is 1.73 deg.
   * - ``no_estimate``: channel resistance shorted
     - ``sp``
     - insertion loss 6.32 dB against 6.77 dB, range 271.2 deg (equal)
   * - ``rbias_20k``: bias resistors at their bound
     - ``sp``
     - insertion loss 6.82 dB against 6.77 dB, range 271.2 deg (equal)
   * - ``load_offset``: load B's varactors 3.3 % narrower
     - ``sp``
     - return loss 16.6 dB against 18.0 dB. The offset gives at most 9.9 deg
       of load-to-load reflection phase over the codes, measured on the
       loads alone with ideal VCTL and VRET in a scratch deck.

3 Design failures
=================

The failures met while building the first cut, each with its cause and fix,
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
#. **DAC ladder current 61 uA with a 9 kohm ladder.** The tap impedance
   in the architecture, section 3, and its DAC budget of 20 uA disagree. The unit resistor is 40 kohm.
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

4 Open items
============

The insertion loss misses at ss_cold (7.70 dB at 2.50 GHz) and ff_hot
(8.74 dB at 2.40 GHz), and the loss variation at ff_hot (3.49 dB). MIM density
moves by +11.5 % and -11 % at the cap corners, so the hybrid's centre moves by
-5.5 % and +5.5 % against coils of fixed value, while the DC blocks and the
varactors move the load arc as well. At ff_hot the loss peaks at code 41,
where the arc crosses the hybrid's lossiest angle (``doc/loss_vs_code.png``).
The hybrid alone with reflecting loads has 9.09 dB of return loss at
ss_cold (review case R3). The whole path still meets its return loss there
(11.25 dB).

The span factor 1 - g is within 3 % at 1.8 V but reaches 5.2 % at ff_hot,
1.98 V, because the zero of the gain cell's tail current moves with process
and supply. VRET sits 24 to 37 mV above the C-V centre at 27 C, which the
trim absorbs at the cost of about three codes of range, and its drift after
trim reaches 4.6 mV against the 3 mV budget. The trim row is met at every
corner nonetheless (worst 4.92 deg at tt).

The drawn loads, the model and the planted faults are not built yet;
``signoff/pending`` lists them.
