======================================
arrsteer control and bias records
======================================

1 Span scaling
==============

1.1 Design
----------

The span factor 1 - g(T) is set by the gain cell of ``arrsteer_bias``.
Its tail current I2 is the difference of a VGS/R current and a copy of the
beta-multiplier current, and it falls to zero near 105 C. Because I2 is a
difference, any error in either term is magnified in g, most of all near the
zero. Two levers were applied, one after the other, and both are in the cell.

#. **Supply.** The K = 4 device of the beta multiplier is cascoded (XMN2C),
   with its gate on NC, 0.24 V above NB through XRN. Unshielded, its drain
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
     - L 18 (19 kohm)
     - 2.4 uA per branch at tt, 27 C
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

1.2 Bench
---------

The ``bias`` bench checked the span at -40, 27 and 105 C only. g(T) bends
near its zero, and the old cell had its largest error between those points
(5.35 % at 70 C at ff_hot, 1.8 V, against 4.34 % at -40 C). The bench now
also checks the span and the tracking at 0, 50, 70, 85 and 95 C, each at
1.62, 1.8 and 1.98 V. Loop gains and transients still run at the three ends.

1.3 Results
-----------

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

2 Crossings of the specification
================================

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
first lever, which is why the second was made. It is now 3.20 % and 3.10 %.
With the reference current following 1/R, what remains is the spread of the
nfet threshold, which moves the zero of I2 (up at ss, down at ff), and the
res corner no longer offsets it. A CTAT term with a smaller process spread
than VGS would be needed to close it. The row to add is
``span_scaling_rc``, ``bias.span_err_max_pct`` at most 3 % at the two
swapped corners (open). The tracking drift at ss with res low, 7.46 mV, is
also far over the 3 mV budget, because the replica current follows the
resistor corner while the C-V centre does not.

3 Planted circuit fault
=======================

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

signoff's own check was not run to its end. With the entry in a local copy
of the configuration, ``signoff run signoff/arrsteer.toml --only faults``
first reruns every row on a clean copy with eight simulations at once
(``func``, ``trim``, ``bias`` at every corner), which is more than the
machine's share allows, so it was stopped and the entry was not committed.

4 Design failures
=================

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
