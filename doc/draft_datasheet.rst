======================================
arrsteer datasheet records (draft)
======================================

1 Datasheet table and curves
============================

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

``doc/plot_model.py`` was tried on synthetic files of the model bench's
format in ``build/`` (``python3 doc/plot_model.py RUN_FOLDER
PICTURE_FOLDER``), and refuses a missing file, a wrong header and a table
that does not hold each of the 64 codes once. The worst code of the phase
noise curve is the one with the largest noise integrated over its offsets.
No model picture is committed.

2 Records
=========

#. **Run of the datasheet figures.** The characteristics table, the trim
   table and the curves come from a run of ``signoff run
   signoff/arrsteer.toml`` with the loads extracted in which the ``func``
   bench failed its operating point at every corner (the missing carrier
   gate source of the design notes, section 7), so the function rows read
   "not measured" in the table. The datasheet gives the function figures of
   the last complete CI run instead. A rerun of ``make datasheet`` after the
   next complete sign-off run refreshes both.
#. **View of each row.** signoff's ``values.csv`` carries ``schematic`` in
   its netlist column for every row, as its table words every row "on the
   schematic", although every whole-path bench simulates the extracted
   loads. The table generator does not use that column.
#. **Steepest code step.** From the Touchstone files of the ``sp`` runs at
   2.45 GHz, the largest phase step per code is 6.88 deg at tt, 6.49 deg at
   ss_cold and 7.48 deg at ff_hot, and the smallest 1.27 to 1.39 deg.
