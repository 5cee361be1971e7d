# arrsteer

arrsteer is a 2.45 GHz analog reflection-type phase shifter on SKY130 for the
beam-steering front end of an ISM-band phased-array radio. It is sold as a hard
macro and trimmed once on the tester at 27 C and 1.8 V. A lumped branch-line
hybrid carries the RF, and each coupled port is closed by an identical
three-varactor reflection load. A 3-bit bank of switched MIM units on the
hybrid's port nodes (CEN2..CEN0) centres the hybrid on the band against the
die's MIM density; the trim sets it once with the phase codes. A 6-bit R-2R DAC, a unity-gain buffer and a
threshold-tracking bias set the varactors' control voltage (VCTL) and their
return node (VRET). The continuous shifter, `arrsteer`, covers about 255 to
270 deg. The chain `arrsteer360` follows it with a switched 180 deg bit
(low-pass and high-pass pi, F180), so that the two arcs cover the whole
circle, and its trim sets sixteen states over both arcs.

```
                         arrsteer360 (chain)
 RFIN (50 ohm) ---+----------- arrsteer_hybrid ------------+--- JOIN ---+
                  |  Q-15 coils, cap_mim_m3_1 port caps,    |            |
                  |  3-bit centring bank on every port  <---+- CEN2..0   |
                  +--- P2 ----------------------- P3 -------+            |
                        |                          |                     |
                  +-----+--- arrsteer_loads (drawn) +-----+    +--------+---------+
                  | Cblk, C at A1, section coil,  2C at A2 |    | arrsteer_bit180  |
                  | nfet_01v8 gate varactors, gates on VRET|    | (drawn core),    |
                  |                                        |    | low-pass pi  /   |
                  +-------+------------------------+-------+    | high-pass pi,    |
                          | VCTL 0.10..0.80 V      | VRET       | series switches  |<- F180
                  +-------+-------+        +-------+-------+    | Q-15 coils       |
                  | arrsteer_buf  |<- IB --| arrsteer_bias |    +--------+---------+
                  +-------+-------+        +-------+-------+             |
                          | VDAC                   | VMID        RFOUT (50 ohm)
                  +-------+------------------------+
                  | arrsteer_dac  <- D[5:0], VREFH 0.81 V, VREFL 0.10 V
                  +-------------------------------

                  +------------------------------------------------+
 RSTB SCK CSB SDI | arrsteer_ctrl, trim-table register (sky130hd)  |--> D[5:0]  to arrsteer_dac
 LOAD STATE[3:0]  | 16 entries of F180 and code, centring state,   |--> F180    to arrsteer_bit180
             SDO  | outputs change on LOAD only                    |--> CEN2..0 to arrsteer_hybrid
                  +------------------------------------------------+
```

## Results

The worst figure of each row over the corners tt, ss_cold and ff_hot is given
below, each corner in the centring state that the trim chose from its own
27 C measurement (3, 0 and 7 for the shifter, 2, 0 and 7 for the chain). The
loads and the 180 deg bit's core are drawn, and every figure of the path
and the chain is simulated with their extraction; the hybrid, coils and the
control blocks are schematics. The figures come from the last `.ci/run` on a
clean clone with an empty HOME (1443 s on 8 cores, 139.3 CPU-minutes of
sign-off, longest run 10.0 minutes). The main configuration ends SIGNOFF
OPEN with only the rows of `signoff/pending` open. The loads' configuration,
`signoff run signoff/arrsteer_loads.toml`, and the bit's,
`signoff run signoff/arrsteer_bit180.toml`, each end SIGNOFF PASS (DRC, LVS,
the row on the extracted layout, layout fault). Return loss includes 20 mismatch
samples at every corner. The model rows compare the Python model, fitted at
each corner from its own block simulations, with the transistor path and
the chain, and replay the product's trims on its mismatch draws (200 draws,
and 2000 draws with every control spread scaled by 1.37 for the rows that
ask every draw to hold). signoff's own table words every row "on the
schematic", because the configuration keeps the other blocks as schematics.
What is still open stands in `signoff/pending`: one of the 2000 scaled
draws over 6 deg at each corner (yield_6deg), VRET's tracking change to the
ends at ss_cold and ff_hot (vret_centre), and the hybrid's drawn core, which
is not built yet. The trim-table register's rows come from its Icarus
benches and its stock flow, and `func` drives the chain through it. The datasheet
(`doc/datasheet.rst`) gives every figure as min, typ and max over the corners
with its curves; the design notes give the corner-by-corner figures
(section 2), the model (section 6), the bit and the chain (section 10), the
sign-off time (section 11), the register (section 12) and the population's
accuracy (section 13).

| row | limit | worst | corner | status | from | run |
|---|---|---|---|---|---|---|
| phase_range | >= 240 deg | 254.3 deg | ss_cold | met | extracted | CI run |
| insertion_loss | <= 7 dB | 6.76 dB | ff_hot | met | extracted | CI run |
| loss_variation | <= 3 dB | 1.48 dB | ff_hot | met | extracted | CI run |
| return_loss | >= 10 dB | 17.06 dB | ss_cold, sample | met | extracted | CI run, 60 samples |
| trim_rms | <= 6 deg | 1.84 deg | ss_cold | met | extracted | CI run |
| settling | <= 2 us | 1.46 us | ss_cold | met | extracted | CI run |
| supply_current | <= 210 uA | 161.6 uA | tt | met | extracted | CI run |
| function_tt | >= 240 deg | 262.1 deg | tt | met | loads and bit extracted, chain with F180 = 0, driven by the register | CI run |
| function | >= 240 deg | 255.1 deg | ss_cold | met | loads and bit extracted, chain with F180 = 0, driven by the register | CI run |
| stability | >= 45 deg | 75.3 deg | ff_hot | met | extracted | CI run |
| startup | <= 5 us | 2.58 us | ss_cold | met | schematic (bias block) | CI run |
| model_agreement | <= 4 deg | 0.33 deg | tt | met | model against extracted | CI run |
| logic_bench | 0 | 0 in 2,224 checks | | met | RTL, Icarus | CI run |
| logic_reset | 0 | 0 | | met | RTL, Icarus | CI run |
| logic_setup_slow, _fast | >= 0 ns | 7.07 ns | slow Liberty | met | routed register | CI run |
| logic_hold_slow, _fast | >= 0 ns | 0.157 ns | fast Liberty | met | routed register | CI run |
| logic_route | 0 | 0 | | met | routed register | CI run |
| phase_range_360 (stretch) | >= 360 deg | 360 deg | every corner | met | loads and bit extracted, both configurations | CI run |
| trim_yield (stretch) | >= 0.95 | 1.000 | tt, ss_cold, ff_hot | met | model | CI run, 200 draws |
| hybrid_return_loss (own) | >= 10 dB | 14.87 dB | ss_cold | met | schematic | CI run |
| span_scaling (own) | <= 3 % | 2.52 % | ss_cold | met | schematic | CI run |
| dac_inl (own) | <= 0.5 LSB | 0.106 LSB | ff_hot | met | schematic | CI run |
| phase_range_mismatch (own) | >= 240 deg | 251.6 deg | ss_cold, sample | met | extracted | CI run, 60 samples |
| trim_rms_nominal (own) | <= 2.5 deg | 1.84 deg | ss_cold | met | extracted | CI run |
| vret_supply (own) | <= 3 mV/V | 2.56 mV/V | ss_cold | met | schematic | CI run |
| vret_centre (own) | <= 2 mV | 3.09 mV | ff_hot | missed, pending | schematic | CI run |
| yield_6deg (own) | every draw | 0.9995 | every corner | missed, pending | model | CI run, 2000 draws at x1.37 |
| trim_yield_vret_only (own) | >= 0.98 | 0.990 | ff_hot | met | model | CI run, 200 draws |
| yield16_6deg (own) | every draw | 1.0000 | every corner | met | model, bit extracted | CI run, 2000 draws at x1.37 |
| trim16_yield (own) | >= 0.95 | 1.000 | every corner | met | model, bit extracted | CI run, 200 draws |
| agree16_deg (own) | <= 4 deg | 0.32 deg | tt | met | model against loads and bit extracted | CI run |
| bit_loss (own) | <= 1.5 dB | 1.40 dB | ss_cold | met | extracted | CI run |
| bit_imbalance (own) | <= 0.4 dB | 0.22 dB | ss_cold | met | extracted | CI run |
| bit_return_loss_in, _out (own) | >= 14 dB | 15.22 dB | ss_cold | met | extracted | CI run |
| bit_step_drift (own) | <= 2 deg | 0.91 deg | ff_hot | met | extracted | CI run |
| bit_step_min, _max (own) | 165 to 195 deg | 172.1 to 176.0 deg | tt, ss_cold | met | loads and bit extracted | CI run |
| chain_overlap (own) | >= 15 deg | 67.9 deg | ss_cold | met | loads and bit extracted | CI run |
| chain_loss (own) | <= 8.2 dB | 7.98 dB | ff_hot | met | loads and bit extracted | CI run |
| chain_loss_variation (own) | <= 3 dB | 1.81 dB | ss_cold | met | loads and bit extracted | CI run |
| function_360 (own) | >= 360 deg | 360 deg | every corner | met | loads and bit extracted, driven by the register | CI run |
| trim16_rms (own) | <= 6 deg | 1.53 deg | tt | met | loads and bit extracted | CI run |
| op_fallbacks_BENCH (own, 16 rows) | 0 | 0 in every bench, sample and corner | | met | ngspice logs | CI run |

![S21 phase against code at 2.45 GHz, loads extracted](doc/phase_vs_code.png)

![Chain S21 phase against code in both bit states, loads and bit extracted](doc/chain_phase_vs_code.png)

## Use

Two commands set up a fresh machine and run the work (they install the Python
packages pinned in `requirements.txt` with pip):

    make sparams     # the main job: S-parameters of the whole path at typical
    make test        # the measurement, trim and model tests

The project needs ngspice, GNU make and `signoff`, the project's sign-off tool,
installed on the machine; `signoff` also brings Magic and Netgen for the
drawn loads and bit. The trim-table register needs Icarus Verilog (`iverilog`,
`vvp`), Verilator with g++ (for ngspice's d_cosim), and Yosys, OpenROAD
and the stock OpenROAD flow under `$FLOW_HOME` with the PDK under `$PDK_ROOT`. `signoff run signoff/arrsteer.toml` runs every bench
at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`,
which CI prints. `.ci/run` is the CI job.

Other targets: `make trim trim16 chain func settle idd stb startup model` run
one row bench at `CORNER=tt` (or `ss_cold`, `ff_hot`); `make cv hybrid dac buf
bias bit` run a block bench at all three corners; `make signoff` runs the whole sign-off of the
three configurations. `make layout` draws the loads and the 180 deg bit's
core into `build/gds/`, and `make extract` writes their extracted netlists
(Magic's, with each varactor finger of the loads given its own junction by
`layout/junctions.py`), which every bench that holds them simulates. `make trim-codes` and `make nodesets` remake the
two generated bench inputs, `benches/trim_codes.inc` (the tester's sixteen
measurement codes, fixed from the typical design table, which always hold
the bit's step codes) and `benches/nodesets.inc` with its copies on the
chain's node names, `benches/nodesets_chain.inc`, and on the `stb` bench's
three bias copies, `benches/nodesets_stb.inc`. `make datasheet` redraws the datasheet's curves
and its characteristics table from the last `make signoff`, and
`make run-times` prints the CPU-minutes of each bench from its run folders.
For the register, `make logic` runs its Icarus testbenches, `make flow` its
stock flow, `make cosim` builds the library and stimulus through which
`func` runs it, and `make table` writes the frames of the last sign-off
run's sixteen-state table (`arrsteer/table.py`).

The model of phase and loss (`arrsteer/model.py`) is fitted by the `model`
bench from its own block simulations at each corner. A finished run can be
queried without simulating:

    python3 benches/model_bench.py --from build/signoff/arrsteer/spec/model/tt STATE TEMP VDD

prints the model's phase, loss and match at every code in that centring state
at that temperature (C) and supply (V).

## Contents

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `rtl/` | the trim-table register in SystemVerilog, its d_cosim wrapper and its Icarus testbenches (`tb/`) |
| `flow/` | the register's stock-flow configuration, constraints and the `flow` bench script |
| `benches/` | ngspice testbenches, the tester's measurement (`tester.inc`), the model bench and its decks (`model/`) and design variants |
| `arrsteer/` | S-parameter, carrier-phase, trim, centring-state, register-frame, model and phase-noise code (Python) |
| `layout/` | klayout.db scripts of the drawn loads and bit, their picture and the loads' junction step of the extraction |
| `tests/` | pytest tests; self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, and the scripts that draw the datasheet's curves |
| `requirements.txt` | the pinned Python packages that `make setup` installs |
