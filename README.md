# arrsteer

arrsteer is a 2.45 GHz analog reflection-type phase shifter on SKY130 for the
beam-steering front end of an ISM-band phased-array radio. It is sold as a hard
macro and trimmed once on the tester at 27 C and 1.8 V. A lumped branch-line
hybrid carries the RF, and each coupled port is closed by an identical
three-varactor reflection load. A 6-bit R-2R DAC, a unity-gain buffer and a
threshold-tracking bias set the varactors' control voltage (VCTL) and their
return node (VRET).

```
 RFIN (50 ohm) ---+----------- arrsteer_hybrid ------------+--- RFOUT (50 ohm)
                  |  Q-15 coils, cap_mim_m3_1 shunt caps   |
                  +--- P2 ----------------------- P3 ------+
                        |                          |
                  +-----+---- arrsteer_loads ------+-----+
                  | Cblk, C at A1, section coil,  2C at A2 |  (same for B)
                  | nfet_01v8 gate varactors, gates on VRET|
                  +-------+------------------------+-------+
                          | VCTL 0.10..0.80 V      | VRET
                  +-------+-------+        +-------+-------+
                  | arrsteer_buf  |<- IB --| arrsteer_bias |
                  +-------+-------+        +-------+-------+
                          | VDAC                   | VMID
                  +-------+------------------------+
                  | arrsteer_dac  <- D[5:0], VREFH 0.81 V, VREFL 0.10 V
                  +-------------------------------
```

## Results

The worst figure of each row over the corners tt, ss_cold and ff_hot is given
below. Every figure comes from one run of `signoff run signoff/arrsteer.toml`
on the schematic (no block is drawn yet, so no row is on an extracted layout
yet); return loss includes 20 mismatch samples at tt. Rows marked open stand
in `signoff/pending`. The block-bench figures and the curves are in the design
notes, section 2.

| row | limit | worst | corner | status | from |
|---|---|---|---|---|---|
| phase_range | >= 240 deg | 264.4 deg | ss_cold | met | schematic |
| insertion_loss | <= 7 dB | 8.74 dB | ff_hot, 2.40 GHz | open | schematic |
| loss_variation | <= 3 dB | 3.49 dB | ff_hot, 2.40 GHz | open | schematic |
| return_loss | >= 10 dB | 11.25 dB | ss_cold | met | schematic |
| trim_rms | <= 6 deg | 4.92 deg | tt | met | schematic |
| settling | <= 2 us | 1.28 us | ss_cold | met | schematic |
| supply_current | <= 210 uA | 164.4 uA | tt | met | schematic |
| function_tt | >= 240 deg | 267.9 deg | tt | met | schematic |
| function | >= 240 deg | 263.6 deg | ss_cold | met | schematic |
| stability | >= 45 deg | 78.6 deg | ff_hot | met | schematic |
| startup | <= 5 us | 2.30 us | ss_cold | met | schematic |
| model_agreement | <= 4 deg | not built | tt | open | model |
| phase_range_360 (stretch) | >= 360 deg | 264.4 deg | ss_cold | missed, gates nothing | schematic |
| trim_yield (stretch) | >= 0.95 | not built | tt | not built, gates nothing | model |
| hybrid_return_loss (own) | >= 10 dB | 9.09 dB | ss_cold | open | schematic |
| span_scaling (own) | <= 3 % | 5.24 % | ff_hot | open | schematic |

![S21 phase against code at 2.45 GHz, schematic](doc/phase_vs_code.png)

## Use

Two commands set up a fresh machine and run the work (they install the Python
packages with pip):

    make sparams     # the main job: S-parameters of the whole path at typical
    make test        # the measurement and trim tests

The project needs ngspice, GNU make and `signoff`, the project's sign-off tool,
installed on the machine. `signoff run signoff/arrsteer.toml` runs every bench
at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`,
which CI prints. `.ci/run` is the CI job.

Other targets: `make trim func settle idd stb startup` run one row bench at
`CORNER=tt` (or `ss_cold`, `ff_hot`); `make cv hybrid dac buf bias` run a block
bench at all three corners; `make signoff` runs the whole sign-off.

## Contents

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `benches/` | ngspice testbenches and the trim bench |
| `arrsteer/` | S-parameter, carrier-phase and trim code (Python) |
| `tests/` | pytest tests; self-made inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and design review |
