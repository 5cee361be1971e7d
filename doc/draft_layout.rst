======================================
arrsteer_loads layout
======================================

1 Layout
========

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
     - cap_mim_m3_1, 31.47 x 31.47 um. The bottom plate (met3) is PA and the
       top plate (met4) is joined to the A1 resistor head by a met1 to met4 stack.
   * - Varactors
     - Three arrays of 50 fingers (W = 5 um, L = 0.5 um) stacked on shared
       tap strips: two at A2V below, one at A1V on top. Every gate is
       contacted at both ends, a dummy poly finger tied to VRET is placed at
       each end of every array, and each array sits in its own p+ tap ring.
       Source-drain strips are joined by a met2 sheet over the array.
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

2 Build and checks
==================

The GDS is built from the project root by::

    python3 layout/loads.py

``signoff/arrsteer_loads.toml`` lists ``arrsteer_loads`` alone with this
layout, includes the locked ``signoff/arrsteer_loads.limits.toml``, holds the
``sp`` bench of its phase_range row and the ``cv`` bench, and plants one
layout fault. The checks were run as follows, with the results given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``signoff run signoff/arrsteer_loads.toml --only drc,lvs``
     - drc: no violation (KLayout deck and Magic full rules). lvs: 312
       devices and 13 ports match.
   * - ``signoff run signoff/arrsteer_loads.toml --only pex``
     - ``arrsteer_loads.wiring_fF`` = 1940.4
   * - ``signoff run signoff/arrsteer_loads.toml --only drc,lvs,faults``
     - fault ``split_a2v`` caught by lvs (A2V and B2V each split in two nets)
   * - ``signoff run signoff/arrsteer_loads.toml``
     - phase_range 239.85 deg at tt, 238.73 at ss_cold, 247.39 at ff_hot
       (extracted, limit 240), so the row is open (section 4)

The planted fault, ``tests/faults/split_a2v.patch``, shortens the met2 bar
that joins the two A2 varactors by one array pitch. A copy of the project
with the patch applied and the script rerun passes DRC and fails LVS.

3 Extraction
============

``signoff extract`` (Magic) writes one nfet_01v8 per gate finger, W = 5 um,
L = 0.5 um, which is the split that the schematic already has, so the
instance structure of ``cells/arrsteer_loads.spice`` is unchanged. The
junctions are not split the same way. Because source and drain are one net,
Magic gives each finger its drain-side share (AD = 0.725 um2, PD = 5.29 um,
the last finger of a net 1.45 um2 and 10.58 um) and puts the whole net again
on the source of one finger (A1V: AS = 73.95 um2, PS = 539.58 um; A2V, both
arrays: AS = 147.9 um2, PS = 1079.2 um). The extracted junction area is 1.5
times the drawn one, and the gate edges appear as field perimeter on that
one instance.

The wiring capacitance per port net, summed from the ``Cw`` elements of
``build/extracted/arrsteer_loads.spice``, is given in the following table
(load B equals load A).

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
beside and over the gate poly.

4 Varactor Q, schematic against extracted
=========================================

``benches/cv.sp`` keeps its unit figures and adds the drawn loads. It
instantiates ``arrsteer_loads`` with bench sources on VCTL (0.45 V) and VRET,
and beside it one schematic ``arrsteer_loads_varactor``. Every RF node is
driven through 1 F and biased through 1 H. signoff removes only the listed
cell from the deck's include of ``cells/arrsteer_loads.spice`` and keeps the
varactor subcircuits, so one run holds the schematic varactor and the cell as
the configuration supplies it. Under ``signoff/arrsteer.toml`` without a
``layout`` key both are schematic, and the two columns agree to the digit.
Under ``signoff/arrsteer_loads.toml`` the cell is extracted. Q and C are
printed 0.35 V below the C-V centre (dep), at the centre (cen) and 0.35 V
above it (inv). The model Q contains no channel resistance.

The results of ``signoff sim signoff/arrsteer_loads.toml cv --corner tt`` (cell
extracted) are given in the following table. A2V holds two varactors, whose
schematic Q equals that of one.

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
     - 858.7
     - 56.0
     - 29.2
     - 822.1
     - 55.8
     - 29.1
   * - cen
     - 588.8
     - 90.7
     - 49.6
     - 578.0
     - 87.5
     - 47.5
   * - inv
     - 343.1
     - 123.8
     - 76.7
     - 356.1
     - 118.3
     - 71.7

B1V and B2V agree with A1V and A2V within 0.1. The capacitance at A1V at 27 C
is 406.9 fF (dep) and 1336.4 fF (inv) extracted, against 309.8 fF and
1245.2 fF for the schematic varactor.

The loss of Q comes from the lumped junction of section 3 and not from the
wiring. The same Magic netlist with each finger's AS and PS set to its own AD
and PD (a scratch file under build, not a signoff extraction) gives Q of 944,
613 and 350 at A1V at 27 C and 352 fF and 1281 fF, the wiring alone. The path
was run at tt with the ``sp`` bench on all three netlists, with the results
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loads
     - range_deg
     - il_max_db
     - il_pp_db
   * - schematic (``signoff sim signoff/arrsteer.toml sp --corner tt --samples 0``)
     - 271.67
     - 6.06
     - 1.12
   * - Magic extraction (``signoff sim signoff/arrsteer_loads.toml sp --corner tt``)
     - 239.85
     - 6.78
     - 1.52
   * - junctions set per finger (scratch netlist)
     - 258.08
     - 5.96
     - 1.05

The top cell still carries the estimated wire loads on A1, A2, B1 and B2, so
the extracted runs count that wiring twice.

The phase_range row of the loads' configuration stands in the pending list
with a ``tool:`` reason until the extraction gives each finger its own
junction, or the project signs off its own extracted netlist.

5 Design failures
=================

The met4 bridges between bypass top plates first stopped 0.2 um short of the
next plate. DRC reported met4 spacing (met4.2, m4.5ab) and LVS found the
top plates on separate nets. The bridges now overlap both plates.

The cv bench first biased each RF node through 1 Mohm, which limited the
printed Q near 900 to about 750 at A1V and 810 at A2V, so the two nodes
differed in the schematic. A 1 Gohm bias then moved the node's DC level with
the junction leakage and shifted C by 2 %. The nodes are now biased through
1 H.

Striping the DC block's met4 top plate (1.2 um strips on a 3 um pitch) cut
the extracted A1 to PA wiring only from 85.5 to 70.5 fF, because the strip
edges add fringe, so the full sheet was kept.

The lumped junction of section 3 costs 32 deg of range at tt against the
schematic. It is an effect of the extraction and not of the drawing, because
every source-drain strip of a varactor is one net and no drawing can split it.
