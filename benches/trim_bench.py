#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_bench.py   trim at 27 C, 1.8 V and check the four ends
# ----------------------------------------------------------------------
"""The trim bench of arrsteer.

At the corner's process, the S21 phase at 2.45 GHz is simulated at all
64 codes at 27 C, 1.8 V and at the four supply-temperature ends. The
tester's trim is then replayed: sixteen codes chosen from the 27 C
curve, a monotone fit, the eleven states, and their RMS error at each
end. Every block is transistors; the code reaches the loads through
the DAC, buffer and bias.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run        # noqa: E402
from arrsteer.trim import choose, fit, measurement_codes, rms_error   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CONDITIONS = [
    ("27",       27.0, 1.80),
    ("m40_162", -40.0, 1.62),
    ("105_162", 105.0, 1.62),
    ("m40_198", -40.0, 1.98),
    ("105_198", 105.0, 1.98),
]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

DECK = """arrsteer trim: S21 phase at 2.45 GHz at every code, {label}
.include {header}
.include {netlist}
.include {root}/cells/arrsteer_hybrid.spice
.include {root}/cells/arrsteer.spice

Vdd    vdd 0 {vdd}
Vrefh  refh 0 {vrefh}
Rrefh  refh VREFH 100
Vrefl  refl 0 {vrefl}
Rrefl  refl VREFL 100
{bits}
Xdut RFIN RFOUT D5 D4 D3 D2 D1 D0 CEN2 CEN1 CEN0 VREFH VREFL vdd 0 arrsteer
Vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vp2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set appendwrite
option temp={temp}
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b5 = {vdd}*(floor($code/32) % 2)
  let b4 = {vdd}*(floor($code/16) % 2)
  let b3 = {vdd}*(floor($code/8) % 2)
  let b2 = {vdd}*(floor($code/4) % 2)
  let b1 = {vdd}*(floor($code/2) % 2)
  let b0 = {vdd}*($code % 2)
  alter vd5 dc = $&b5
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  sp lin 1 2.45e9 2.45e9
  wrdata {data} s_2_1
end
.endc
.end
"""


def bits():
    lines = []
    for bit in range(5, -1, -1):
        lines.append(f"Vd{bit} d{bit}s 0 0")
        lines.append(f"Rd{bit} d{bit}s D{bit} 1k")
    for bit in range(2, -1, -1):
        lines.append(f"Vcen{bit} cen{bit}s 0 0")
        lines.append(f"Rcen{bit} cen{bit}s CEN{bit} 1k")
    return "\n".join(lines)


def simulate(workdir, label, temp, vdd):
    data = workdir / f"trim_{label}.dat"
    data.unlink(missing_ok=True)
    deck = workdir / f"trim_{label}.sp"
    deck.write_text(DECK.format(
        label=label, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, vdd=vdd, temp=temp, bits=bits(), data=data.name,
        vrefh=os.environ.get("SIGNOFF_VREFH", "0.81"), vrefl=os.environ.get("SIGNOFF_VREFL", "0.10")))
    log = workdir / f"trim_{label}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1200)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or not data.exists():
        raise MeasurementError(f"ngspice failed for {label}; see {log}")
    rows = np.loadtxt(data, ndmin=2)
    if rows.shape != (64, 3):
        raise MeasurementError(f"{label}: expected 64 codes, read {rows.shape[0]}")
    return np.degrees(np.angle(rows[:, 1] + 1j * rows[:, 2]))


def main(argv=None):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    (workdir / ".spiceinit").write_text(SPICEINIT)

    phases = {label: simulate(workdir, label, temp, vdd) for label, temp, vdd in CONDITIONS}

    nominal = np.degrees(np.unwrap(np.radians(phases["27"])))
    codes = measurement_codes(nominal, count=16)
    table, predicted = choose(fit(codes, phases["27"][codes]))
    print(f"trim codes measured: {' '.join(str(code) for code in codes)}")
    print(f"trim table (state 0 first): {' '.join(str(code) for code in table.codes)}")

    figures = {"rms_27c_180_deg": rms_error(table, phases["27"])}
    for label, _, _ in CONDITIONS[1:]:
        figures[f"rms_{label}_deg"] = rms_error(table, phases[label])
    figures["rms_worst_deg"] = max(figures[f"rms_{label}_deg"] for label, _, _ in CONDITIONS[1:])
    figures["range_27c_deg"] = float(np.ptp(nominal))
    report(figures)
    return 0


if __name__ == "__main__":
    run(main)
