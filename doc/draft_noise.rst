Phase noise estimate from control-voltage noise
===============================================

The additive phase noise of the model is an estimate from ngspice ``.noise``.
The noise testbench (benches/model/noise.sp) holds the whole macro at its
operating point with the RF ports in 50 ohm, the references through 100 ohm
and the code and centring inputs through 1 kohm, as the sp bench has them.
The control voltage reaches the varactors at five nets that carry correlated
noise: the loads' RF nodes A1, A2, B1 and B2, which see VCTL through the bias
resistors, and the common gate VRET, which follows VCTL through g. A
bench-only behavioural source (``Bphi``) therefore sums the five nets weighted
by the phase sensitivity of S21 at 2.45 GHz in rad/V, and the output noise of
its node is the phase noise S_phi in rad^2/Hz with every cross term kept. The
weights are DC sources (``vga1``, ``vga2``, ``vgb1``, ``vgb2``, ``vgret``)
that the control section sets per code, so that one netlist serves all
codes. The source is noiseless and loads nothing.

The single-sideband phase noise is L = 10 log10(S_phi / 2) in dBc/Hz, which
holds for small angles. It is given at 10 kHz, 100 kHz and 1 MHz offset for
the code with the highest S_phi at 100 kHz. The control section and the
readers are in arrsteer.noise, and the model supplies the sensitivities.

1 Testbench checks
------------------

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

2 Not run
---------

The noise of the model's real sensitivities over all 64 codes and the
figures at ss_cold and ff_hot belong to the model bench and were not run
here. The ss_cold and ff_hot runs above used a logic high of 1.8 V rather
than the corner's supply and checked only that the deck converges and that
the resistor makes noise.
