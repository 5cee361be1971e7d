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

RESULTS_TABLE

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
