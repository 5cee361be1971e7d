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
single fault (``--only faults:dac_unit_length`` is refused), so the fault
was checked with every planted fault of the configuration by
``signoff run signoff/arrsteer.toml --only faults -j 2``.
