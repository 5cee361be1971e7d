======================================
arrsteer datasheet
======================================

2.45 GHz analog reflection-type phase shifter, SKY130, hard macro

1 Description
=============

arrsteer steers the phase of a 2.45 GHz ISM-band signal for the beam-steering
front end of a phased-array radio. A 6-bit code sets at least 240 deg of
continuous S21 phase at no more than 7 dB insertion loss over 2.40 to
2.50 GHz. The macro is trimmed once on the tester at 27 C and 1.8 V and then
holds its eleven phase states from -40 to 105 C and from 1.62 to 1.98 V.

The RF path is a lumped branch-line hybrid whose through and coupled ports
(P2, P3) are each closed by the same three-varactor reflection load. The two
reflections recombine at the isolated port, RFOUT. Each load is a gate
varactor C at the port node, a lumped 120 ohm section and 2C at the far
node, so that its reflection phase spans far more than one varactor's. A
3-bit bank of switched MIM units on the hybrid's port nodes (CEN2..CEN0)
centres the hybrid on the band against the die's MIM density, and is set
once with the trim.

A 6-bit R-2R DAC between VREFL and VREFH, a unity-gain buffer and a
threshold-tracking bias set the varactors' control voltage (VCTL, 0.10 to
0.80 V) and their return node (VRET). VRET follows the varactor threshold
and scales the span that the varactors see with absolute temperature, so
that the C-V transition covers the same codes from -40 to 105 C.

The chain ``arrsteer360`` follows the shifter with a switched 180 deg bit.
Series switches route the signal through a low-pass pi (F180 = 0) or a
high-pass pi (F180 = 1), so that the shifter's arc and its copy one step
away cover the whole circle. The chain is trimmed for sixteen states over
both arcs. The block diagram of the shifter is shown below.

.. code-block:: text

    RFIN (50 ohm) --+------------ arrsteer_hybrid -------------+-- RFOUT (50 ohm)
                    |  Q-15 coils, cap_mim_m3_1 port caps,      |
                    |  3-bit centring bank on every port  <-----+-- CEN2..CEN0
                    +------ P2 ------------------- P3 ----------+
                            |                      |
                    +-------+-- arrsteer_loads ----+------------+
                    |  load A and load B, drawn and matched:    |
                    |  DC block, C at A1, section coil, 2C at   |
                    |  A2, nfet_01v8 gate varactors             |
                    +-------+---------------------+-------------+
                            | VCTL 0.10..0.80 V   | VRET
                    +-------+-------+     +-------+-------+
                    | arrsteer_buf  |<-IB-| arrsteer_bias |
                    +-------+-------+     +-------+-------+
                            | VDAC                | VMID
                    +-------+---------------------+-------+
                    | arrsteer_dac  <-- D5..D0, VREFH, VREFL
                    +---------------------------------------

2 Pins
======

The ports of the top cell ``arrsteer`` are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - in
     - RF, 50 ohm, 0 V DC
     - Input port of the hybrid.
   * - RFOUT
     - out
     - RF, 50 ohm, 0 V DC
     - Isolated port of the hybrid, where the two reflections recombine.
       DC-connected to RFIN through the hybrid's coils.
   * - D5..D0
     - in
     - CMOS, VSS or VDD
     - Phase code, D5 the MSB. VCTL = VREFL + code (VREFH - VREFL) / 64,
       0.10 V at code 0 and 0.799 V at code 63. S21 phase rises with code.
   * - CEN2, CEN1, CEN0
     - in
     - CMOS, VSS or VDD
     - Centring state S = 4 CEN2 + 2 CEN1 + CEN0. A larger S switches more
       capacitance onto the hybrid's port nodes. Set by the trim and held.
   * - VREFH
     - in
     - analog, 0.81 V
     - Top reference of the DAC ladder.
   * - VREFL
     - in
     - analog, 0.10 V
     - Bottom reference of the DAC ladder.
   * - VDD
     - supply
     - 1.8 V
     - Supply of the DAC drivers, buffer, bias and bank inverters.
   * - VSS
     - supply
     - 0 V
     - Ground of every block and of the RF path.

The code and centring inputs drive kit inverters only and draw no DC
current. The bank itself draws no DC current in any state.

The chain ``arrsteer360`` has the same pins and F180, as given in the
following table. Its RFOUT is the bit's output, and the shifter's RFOUT
becomes an internal node.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Level
     - Function
   * - F180
     - in
     - CMOS, VSS or VDD
     - Bit state. F180 = 1 routes the signal through the high-pass pi and
       adds about 173 deg (the trim takes the step as measured). The pin
       drives one inverter, and the bit draws no current at rest.
   * - RFOUT
     - out
     - RF, 50 ohm, 0 V DC
     - Output of the 180 deg bit.

3 Recommended operating conditions
==================================

The macro is specified under the conditions of the following table. The
benches drive VREFH and VREFL through 100 ohm, the code and centring inputs
through 1 kohm with 1 ns edges, and the RF ports through 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - VREFH
     -
     - 0.81
     -
     - V
   * - VREFL
     -
     - 0.10
     -
     - V
   * - D5..D0, CEN2..CEN0 low level
     -
     - 0
     -
     - V
   * - D5..D0, CEN2..CEN0 high level
     -
     - VDD
     -
     - V
   * - RF source and load impedance
     -
     - 50
     -
     - ohm
   * - RF port DC level
     -
     - 0
     -
     - V
   * - RF input power, available
     -
     - -22
     -
     - dBm

The S-parameter figures are small-signal. The carrier transient (``func``)
runs at -22 dBm available and reads within 0.5 deg of the ``sp`` range at
ss_cold. At -10 dBm the varactors' own RF swing compresses the steering by
4 to 7 deg (design notes, section 8).

4 Electrical characteristics
============================

The sign-off corners are given in the following table. VREFH and VREFL are
0.81 V and 0.10 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - res_high_po and MIM high
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - res_high_po and MIM low

The characteristics over these corners are given in the following table,
generated by ``doc/values_table.py`` (``make datasheet``) from the
``values.csv`` of the clean-clone run of ``.ci/run`` (``signoff run
signoff/arrsteer.toml`` after ``make extract``). Every whole-path bench
(``sp``, ``trim``, ``settle``, ``idd``, ``func``, ``stb``, ``chain``,
``trim16``) simulates the drawn loads extracted, with every other block as
its schematic, which the From column calls extracted, or "loads and bit
extracted" where the chain is simulated with the drawn bit. signoff's own table words
every row "on the schematic" because the other blocks stay schematics.
Each corner runs in the centring state that the trim chose from its own
27 C measurement (3 at tt, 0 at ss_cold and 7 at ff_hot for the shifter, in
every mismatch sample too, and 2, 0 and 7 for the chain).

.. include:: datasheet_values.rst

The ``func`` bench steers the carrier through the chain by 262.1 deg at
tt, 255.1 deg at ss_cold and 271.9 deg at ff_hot with F180 = 0, and covers
360 deg with both bit states, in one transient of the whole circuit at each
corner (loads and bit extracted), against the limit of 240 deg. In
that transient the trim-table register (section 6) is written with its
frames and drives the chain's inputs through standard-cell buffers.

The supply current is bounded at typical only. The ``idd`` runs of the
same sign-off run (loads extracted) gave 161.6 uA at tt and 225.1 uA at
ff_hot, because the weak-inversion reference grows with absolute
temperature.

The trim of each corner in the same run (``trim`` bench, its post log,
loads extracted) is given in the following table. The codes are the eleven
phase states in order, state 0 first, and the RMS errors are against the
simulated phases at those codes.

.. list-table::
   :header-rows: 1
   :widths: 13 8 31 8 8 8 8 8 8

   * - Corner
     - Centring state
     - Codes of states 0..10
     - 27 C, 1.8 V (deg)
     - -40 C, 1.62 V (deg)
     - 105 C, 1.62 V (deg)
     - -40 C, 1.98 V (deg)
     - 105 C, 1.98 V (deg)
     - Predicted at 27 C (deg)
   * - tt
     - 3
     - 16 21 25 29 32 35 38 42 46 52 63
     - 1.33
     - 1.16
     - 1.35
     - 1.44
     - 1.28
     - 1.36
   * - ss_cold
     - 0
     - 12 18 23 27 31 34 38 41 45 51 61
     - 1.34
     - 1.51
     - 1.84
     - 1.66
     - 1.65
     - 1.32
   * - ff_hot
     - 7
     - 18 22 26 29 32 35 38 41 46 52 63
     - 1.42
     - 1.53
     - 1.44
     - 1.69
     - 1.48
     - 1.42

The sixteen-state trim of the chain in the same run (``trim16`` bench,
loads and bit extracted) is given in the following table, as the
measured bit step and the RMS error of the sixteen states in deg.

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
     - 1.42
     - 1.43
     - 1.50
     - 1.47
     - 1.53
   * - ss_cold
     - 174.2
     - 1.33
     - 1.39
     - 1.37
     - 1.41
     - 1.40
   * - ff_hot
     - 172.4
     - 0.64
     - 0.97
     - 0.81
     - 0.97
     - 0.93

The steepest step of the 2.45 GHz curve is 7.2 deg per code at tt,
6.7 deg per code at ss_cold and 7.8 deg per code at ff_hot, read from the
Touchstone files of the ``sp`` runs of the same sign-off run (extracted).
A state therefore lies within about 3.9 deg of the nearest code.

5 Trim procedure
================

Every part is trimmed once on the tester at 27 C and 1.8 V, with VREFH at
0.81 V and VREFL at 0.10 V. The trim sets the centring state first and then
the eleven phase states, from one set of measurements. The code is
``arrsteer/trim.py``. The sixteen measurement codes are fixed before any
part is measured, in ``benches/trim_codes.inc``: 0 6 11 16 21 24 28 31 34 37
41 44 48 52 57 63. They are taken at equal steps along the typical curve
with code and phase each scaled to 0..1, so they fall closer together where
the curve is steep.

#. **Measure.** In each of the eight centring states, measure S21 and S11 at
   2.40, 2.45 and 2.50 GHz at the sixteen codes.
#. **Choose the centring state.** For each state, take the worst insertion
   loss at 2.40 and 2.50 GHz over the sixteen codes. The state with the
   smallest worst loss wins (``choose_state``). A tie within 1 mdB goes to
   the better worst return loss over the band, then to the lower state. A
   loss taken at 2.45 GHz alone is not used, because it ranks
   under-capacitive states best.
#. **Fit.** In the chosen state, take the S21 phase at 2.45 GHz at the
   sixteen codes, unwrap it along the code and fit a monotone
   shape-preserving curve (PCHIP, ``fit``). No further measurement is
   needed.
#. **Choose the codes.** For every code of the fitted span as a candidate
   state 0, take the code nearest to each of 0, 22.5, ..., 225 deg from it.
   Among the candidates within 1 deg of the smallest predicted RMS error,
   keep the one whose error grows least when the fitted curve slides by one
   code and stretches by 2.5 % (``choose``), because that is what the
   27 C measurement cannot see of the ends. State 0 is therefore not code 0
   in general.
#. **Store.** The system keeps the centring state on CEN2..CEN0 and the
   eleven codes in its own table. The shifter alone holds no trim
   register; the chain's register is described in section 6.

The trim refuses the part with an error when it gets fewer than twelve
distinct codes, a phase curve that is not monotone in code, a flat curve, or
garbled or non-finite data. Phase state k then lies k x 22.5 deg from state 0
in the direction of rising code. The absolute phase is not trimmed.

The centring state's scores at 27 C, 1.8 V, from the tester measurement in
the ``sp`` runs of the same sign-off run (post log, loads extracted), are
given in the following table as the worst edge loss and the worst return
loss, both in dB.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - State
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 7.07 / 13.4
     - **6.29 / 17.2**
     - 8.88 / 9.0
   * - 1
     - 6.69 / 15.2
     - 6.75 / 14.9
     - 8.42 / 10.0
   * - 2
     - 6.36 / 16.8
     - 7.27 / 13.0
     - 7.99 / 11.1
   * - 3
     - **6.26 / 17.9**
     - 7.89 / 11.5
     - 7.59 / 12.4
   * - 4
     - 6.67 / 15.9
     - 8.57 / 10.3
     - 7.23 / 13.8
   * - 5
     - 7.12 / 14.1
     - 9.28 / 9.2
     - 6.90 / 15.3
   * - 6
     - 7.64 / 12.6
     - 10.16 / 8.3
     - 6.60 / 16.6
   * - 7
     - 8.22 / 11.2
     - 11.09 / 7.5
     - **6.33 / 17.7**

The chosen state is in bold. ss_cold chooses the lowest state and ff_hot
the highest, so the bank has no spare state at either end of the MIM
density. The MIM has no temperature coefficient in the kit, so the state
chosen at 27 C holds from -40 to 105 C.

5.1 Sixteen states of the chain
-------------------------------

The chain ``arrsteer360`` is trimmed in the same pass for sixteen states,
0 to 337.5 deg in 22.5 deg steps, over both states of the 180 deg bit
(``choose_chain``). The eleven-state table above is kept unchanged.

#. **Measure.** Steps 1 to 3 above are taken on the chain with F180 = 0.
   In the chosen centring state, S21 at 2.45 GHz is also measured with
   F180 = 1 at codes 0, 21, 41 and 63. The bit's step D at each of those
   codes is the phase of S21 with F180 = 1 over S21 with F180 = 0, taken
   modulo 360 in [0, 360), and is interpolated between them.
#. **Choose the entries.** Each code in either bit state is a candidate
   for state 0. Every other state takes the code and bit state whose
   predicted phase is nearest its target, and the table is picked with the
   rule of step 4. A candidate that leaves a state outside both arcs is not
   offered, and a part whose step leaves no candidate is refused with an
   error.
#. **Store.** The tester writes the centring state and each state's
   code and F180 level into the trim-table register (section 6), with the
   frames that ``arrsteer/table.py`` makes, and reads them back.

6 Trim-table register
=====================

``arrsteer_ctrl`` holds the sixteen-state table of the chain and its
centring state, and drives the chain's D5..D0, F180 and CEN2..CEN0. It is a
hard block of its own in sky130_fd_sc_hd standard cells, made with the
PDK's stock OpenROAD flow from ``rtl/arrsteer_ctrl.sv``. The host writes
the table once after power-up over a serial port (SCK, CSB, SDI, SDO) and
then selects a beam state with STATE and a rising edge of LOAD. Because the
table runs on SCK and the outputs on LOAD, every part of an array switches
on the same LOAD edge.

6.1 Pins
--------

The register's pins are given in the following table. Every pin is a CMOS
level of the standard cells' 1.8 V supply.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Width
     - Function
   * - RSTB
     - in
     - 1
     - Asynchronous reset, active low. Clears the table, the configuration
       and the outputs.
   * - SCK
     - in
     - 1
     - Serial clock, up to 50 MHz. SDI is sampled on its rising edge.
   * - CSB
     - in
     - 1
     - Frame select, active low. High clears the bit count.
   * - SDI
     - in
     - 1
     - Serial data, MSB first.
   * - SDO
     - out
     - 1
     - Read data. Each bit changes after a rising edge of SCK, to be
       sampled on the next rising edge. Low outside a read.
   * - LOAD
     - in
     - 1
     - Rising edge copies entry STATE and the configuration to the
       outputs. Up to 10 MHz.
   * - STATE
     - in
     - 4
     - Beam state taken at LOAD.
   * - D
     - out
     - 6
     - Code to the chain's D5..D0.
   * - F180
     - out
     - 1
     - Bit state to the chain.
   * - CEN
     - out
     - 3
     - Centring state to the chain's CEN2..CEN0.

6.2 Frames and addresses
------------------------

A frame is exactly 16 SCK cycles with CSB low, MSB first, laid out as in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bits
     - Content
   * - 15
     - 1 for a read, 0 for a write.
   * - 14..10
     - Address.
   * - 9..0
     - Data. A write commits on the 16th rising edge of SCK. In a read,
       the word at the address leaves on SDO while the host sends bits 9
       to 0, and the data bits sent are ignored.

The addresses are given in the following table. Data bits not listed are
ignored on write and read as zero.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Address
     - Access
     - Word
   * - 0..15
     - read, write
     - Table entry of beam state 0 to 15: F180 in bit 6, the code in bits
       5..0.
   * - 16
     - read, write
     - Configuration: CEN in bits 2..0.
   * - 17
     - read
     - Outputs now applied: CEN in bits 9..7, F180 in bit 6, the code in
       bits 5..0. A host reads it from every part to confirm that the
       whole array took the same LOAD. A write to it is ignored.
   * - 18..31
     - none
     - A write is ignored, and a read returns zero.

Frames may follow one another with CSB held low. A frame cut short by CSB
rising commits nothing, and the next frame starts at bit 15 whatever the
state of the cut one. The outputs change only on a rising edge of LOAD and
on reset. After reset every entry, the configuration and the outputs are
zero, so the chain sits at code 0, F180 = 0 and centring state 0 until the
first LOAD.

6.3 Timing
----------

The host timing that the register is built and timed for is given in the
following table. SCK and LOAD are asynchronous to each other.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - SCK period, minimum
     - 20
     - ns
   * - LOAD period, minimum
     - 100
     - ns
   * - SDI and CSB valid after the rising edge of SCK, maximum
     - 8
     - ns
   * - SDO setup at the host before the next rising edge of SCK
     - 5
     - ns
   * - STATE valid before the rising edge of LOAD, minimum
     - 50
     - ns
   * - LOAD rising after the 16th rising edge of SCK of a write to the
       entry or configuration that it loads, minimum
     - 2
     - SCK periods

A LOAD closer than two SCK periods to a write of what it loads can take
the old or the new entry. A LOAD during a frame that writes another entry
is safe. A read of address 17 takes the outputs at the 6th rising edge of
SCK, so LOAD must not rise within two SCK periods of that edge, or the word
read can mix the old and the new outputs.

6.4 Writing a table
-------------------

``arrsteer/table.py`` turns a trim result (the centring state and the F180
and code of each of the sixteen states, as JSON) into frames: the
configuration first, then entries 0 to 15, then a read of addresses 0 to 16.
It rebuilds the table from the words read back and refuses a code outside
0 to 63, a state outside 0 to 15, a table without exactly sixteen entries
and a read-back word with bits set above its field. The trim bench
``trim16`` writes its result as ``trim16_table.json`` in its run folder,
and ``make table CORNER=tt`` writes that run's frames and the outputs that
each LOAD must give to ``build/table/``. For example, centring state 5 and
an entry 8 of F180 = 1 at code 9 give the frames ``4005`` and ``2049``.

6.5 Implementation
------------------

The block's figures from the stock flow, routed and timed at the PDK's
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 %
derate, are given in the following table (``flow`` bench of the
clean-clone CI run).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Core area (die 116.5 um x 116.5 um)
     - 12,466
     - um2
   * - Standard cells, fill and tap cells aside
     - 600
     -
   * - Flip-flops (112 table, 3 configuration, 10 output, 15 shift,
       4 count, 10 read word)
     - 154
     -
   * - Setup slack, slow / fast
     - 7.07 / 8.93
     - ns
   * - Hold slack, slow / fast
     - 0.62 / 0.16
     - ns
   * - Slack of the bound between SCK and LOAD (20 ns, both ways)
     - 8.05
     - ns
   * - DRC and antenna violations of the routed block
     - 0
     -

The register's logic is checked in Icarus by a self-checking testbench
against a reference model of the frames (``logic`` bench, 2224 checks over
every address, both F180 states and every CEN, with cut frames and unused
addresses), and by a reset test with every other input unknown.

7 Model
=======

The Python model (``arrsteer/model.py``) gives S21 and S11 at 2.40, 2.45
and 2.50 GHz against code, centring state, supply (1.62 to 1.98 V) and
temperature (-40 to 105 C). It is built from simulations of the blocks at
one process corner: the DAC's bit weights (its INL), the buffer's offset and
gain error, the VRET driver's centre and span factor g, a table of the
varactor fingers' admittance over VGS, VSB and temperature, and the 13-port
admittance of the passive network (hybrid with its bank in each state,
coils, DC blocks, bias resistors, VRET bypass and the extracted parasitics
of the loads). The top cell's channel-resistance estimates are read from
the top cell itself. The chain adds the drawn 180 deg bit's two-port in
both F180 states, simulated from its extraction at the same conditions and
cascaded with the shifter. The equations and the bench are described in
the design notes, sections 6 and 13.

The ``model`` bench of the sign-off runs these block simulations at each
corner and compares the model with the transistor path at every code and
with the chain at the sixteen trimmed states. It then replays the
product's eleven-state and sixteen-state trims on mismatch draws of the
model. Each draw takes every control parameter at every condition from
one joint covariance of 20 mismatch samples of the control blocks. The
specification's 200 draws are judged against 4 deg, and 2000 draws with
every control spread scaled by 1.37 (the upper 95 % bound of a sigma from
20 samples) are judged against 6 deg, where every draw must hold. The
bench also estimates the additive phase noise. Its figures are given in
the following table (``model`` bench of the clean-clone sign-off run of
section 4). Every figure is the model's, fitted to blocks simulated with
the loads and the bit extracted, except the phase noise, which is the
transistors' ``.noise`` weighted by the model's slopes. The agreement
rows are judged at tt.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model against transistors, largest phase difference at 2.45 GHz
       over the 64 codes (limit 4 deg at tt)
     - 0.33 deg
     - 0.54 deg
     - 0.21 deg
   * - Model against the chain, largest phase difference of the sixteen
       trimmed states at 2.45 GHz (limit 4 deg at tt)
     - 0.32 deg
     - 0.54 deg
     - 0.21 deg
   * - Model against transistors, largest loss difference at 2.45 GHz
     - 0.002 dB
     - 0.006 dB
     - 0.001 dB
   * - Centring state of the tester and of the model's own trim
     - 3, 3
     - 0, 0
     - 7, 7
   * - Worst-end RMS error after the model's own trim, eleven and sixteen
       states
     - 1.37, 1.57 deg
     - 1.96, 1.58 deg
     - 1.43, 0.79 deg
   * - Share of 200 draws with a worst-end RMS of 4 deg or less, eleven
       states (stretch, at least 0.95)
     - 1.000
     - 1.000
     - 1.000
   * - Share of 200 draws within 4 deg, sixteen states (at least 0.95)
     - 1.000
     - 1.000
     - 1.000
   * - Share of 200 draws within 4 deg with the VRET driver's mismatch
       alone (at least 0.98)
     - 1.000
     - 1.000
     - 0.990
   * - Share of 2000 draws at x 1.37 within 6 deg, eleven states (every
       draw)
     - 0.9995
     - 0.9995
     - 0.9995
   * - Share of 2000 draws at x 1.37 within 6 deg, sixteen states (every
       draw)
     - 1.0000
     - 1.0000
     - 1.0000
   * - Worst-end RMS error, 95th percentile of the 200 draws, eleven and
       sixteen states
     - 2.97, 2.44 deg
     - 2.96, 2.36 deg
     - 3.11, 2.57 deg
   * - Largest worst-end RMS error of the 2000 draws at x 1.37, eleven and
       sixteen states
     - 6.32, 5.49 deg
     - 6.20, 4.07 deg
     - 6.33, 5.71 deg
   * - Additive phase noise at the worst code, 10 kHz / 100 kHz / 1 MHz
       (estimate from ``.noise``), dBc/Hz
     - -107.5 / -110.5 / -116.5
     - -105.1 / -108.1 / -115.2
     - -108.5 / -112.0 / -119.6

The DAC, buffer and varactor groups of mismatch alone give 1.000 of the
200 draws within 4 deg at every corner. The draws are modelled at tt,
ss_cold and ff_hot only. At the skewed corner sf the trimmed error is
larger, and with transistor mismatch some parts fail 6 deg at 105 C. The
model's own trim and the tester's trim on the transistors can pick
different, near-equal trim tables from the same 27 C measurement (design
notes, section 6.3), so the model's worst-end RMS can differ from the
``trim`` row's figures of section 4 (1.44 deg against 1.37 deg at tt).

A model of one corner is queried from a finished sign-off run without
simulating, for example at 60 C, 1.7 V in centring state 3:

.. code-block:: text

   python3 benches/model_bench.py --from build/signoff/arrsteer/spec/model/tt 3 60 1.7

It prints, for every code, the S21 phase at 2.45 GHz, the insertion loss at
2.40, 2.45 and 2.50 GHz and the worst input return loss. In Python, the
bench's ``build()`` returns an ``arrsteer.model.PhaseShifter`` whose
``s_parameters(codes, state, temp, vdd, frequencies)`` gives the two-port
S-matrix and whose ``trim(codes)`` replays the tester's trim. Outside the
simulated grid of -40, 27 and 105 C by 1.62, 1.8 and 1.98 V the inputs are
interpolated quadratically, and the model refuses conditions outside the
operating range.

8 Curves
========

The curves are drawn by ``make datasheet`` from the run folders of the
sign-off run of section 4 (``doc/plot_sp.py`` from the ``sp`` runs,
``doc/plot_trim.py`` from the ``trim`` runs, ``doc/plot_model.py`` from
the ``model`` run at tt and ``doc/plot_chain.py`` from the ``chain`` and
``trim16`` runs, loads extracted, and the bit too in the chain). Each corner is in its trim state.

.. figure:: phase_vs_code.png

   S21 phase at 2.45 GHz against code, from code 0 (``sp``, extracted).

.. figure:: loss_vs_code.png

   Insertion loss at 2.45 GHz against code (``sp``, extracted). The band
   edges are worse, and the worst over 2.40 to 2.50 GHz is the insertion
   loss row of section 4.

.. figure:: rl_vs_code.png

   Input return loss against code, worst over 2.40 to 2.50 GHz (``sp``,
   extracted, nominal run without mismatch).

.. figure:: trim_error.png

   Error of the eleven trimmed states at 2.45 GHz at the four
   supply-temperature ends of each corner, trimmed at 27 C and 1.8 V
   (``trim``, extracted).

.. figure:: model_vs_path.png

   Model against transistors: S21 phase at 2.45 GHz at tt in the trim's
   centring state, and their difference against the 4 deg limit
   (``model``, model against the extracted-loads path).

.. figure:: phase_noise.png

   Additive phase noise from control-voltage noise at the worst code at tt,
   an estimate from ``.noise`` weighted by the model's phase slopes
   (``model``).

.. figure:: chain_phase_vs_code.png

   Chain S21 phase at 2.45 GHz against code with F180 = 0 (solid) and
   F180 = 1 (dashed), from code 0 with F180 = 0 (``chain``, loads
   and bit extracted). The two arcs cover the circle where the
   dashed curve starts below the end of the solid one and ends above
   360 deg. The smaller overlap is the chain_overlap row.

.. figure:: trim16_error.png

   Error of the sixteen trimmed states of the chain at 2.45 GHz at 27 C,
   1.8 V and the four supply-temperature ends of each corner, trimmed once
   at 27 C and 1.8 V over both bit states (``trim16``, loads and bit
   extracted).

9 Layout
========

The two reflection loads are drawn as one matched cell, ``arrsteer_loads``,
of 320.40 x 100.00 um, shown below (``python3 layout/plot.py``). Load B is
the mirror image of load A about the vertical axis. The cell passes DRC and
LVS in ``signoff run signoff/arrsteer_loads.toml``, and its extraction is
simulated in every whole-path bench.

.. figure:: layout.png

   Drawn loads, ``arrsteer_loads``.

The 180 deg bit's core, ``arrsteer_bit180``, measures 98.80 x 72.75 um
(``python3 layout/plot.py build/gds/arrsteer_bit180.gds
doc/layout_bit180.png``). The low-pass branch is drawn above the signal
axis and the high-pass branch is its mirror image below, so every switch
and resistor has its twin at the same distance from the axis. Each switch
is five groups of 19 fingers, each group in its own tap ring. The two
inverters of the F180 driver sit on the axis. The coils connect to the
LPA, LPB, HPA and HPB pins at the level above. The cell passes DRC and
LVS in ``signoff run signoff/arrsteer_bit180.toml``, and its extraction is
simulated in the ``bit``, ``chain``, ``trim16`` and ``func`` benches.

.. figure:: layout_bit180.png

   Drawn 180 deg bit, ``arrsteer_bit180``.

The pins of the bit's core are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Layer
     - Place
   * - IN, OUT
     - met2
     - switch trunks at the left and right edges, joined on the axis
   * - LPA, LPB
     - met2
     - inner switch trunks above the axis
   * - HPA, HPB
     - met2
     - inner switch trunks below the axis
   * - F180
     - met1
     - input of the first driver inverter
   * - VDD, VSS
     - met1
     - driver tap strips; VSS joins both branches' rails

The hybrid, its centring bank, the coils and the control blocks are not
drawn. The coils are Q-15 lumped models, so the macro's outline and pin
placement are not yet fixed.

10 Unmet rows and open items
============================

The rows that are not met are given in the following table, with their
best figure and the reason. Stretch rows gate nothing. Every figure comes
from the clean-clone sign-off run of section 4 unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Row
     - Limit
     - Best figure
     - Reason
   * - yield_6deg (own row)
     - every draw (>= 1)
     - 0.9995 at every corner (one of 2000 draws at x 1.37 spread, worst
       6.20 to 6.33 deg, model)
     - The tail of the population. The worst draws combine a VR0 offset of
       16 to 22 mV with a span factor g about 0.05 to 0.1 above nominal
       (design notes, sections 9 and 13). Every one of the 200 unscaled
       draws holds 6 deg, and so does every one of the 2000 scaled draws
       of the sixteen-state chain.
   * - vret_centre (own row)
     - <= 2 mV
     - 3.09 mV at ff_hot (2.68 mV at ss_cold, 1.35 mV at tt, schematic)
     - The replica current follows the res_high_po corner and its share of
       VRET's offset from the C-V centre grows with absolute temperature,
       with opposite signs at ss_cold and ff_hot. The trim rows, which
       judge the phase error it causes, hold (design notes, section 4.6).

The stretch rows are met: trim_yield gives 1.000 of the 200 draws at
tt, ss_cold and ff_hot, and phase_range_360 is met on the chain with the
loads and the bit extracted, the two arcs covering 360 deg at every corner
with at least 67.9 deg of overlap. The phase range at ss_cold, 254.3 deg, is
0.7 deg under its 255 deg budget while its row holds in every mismatch
sample (251.6 deg worst).
