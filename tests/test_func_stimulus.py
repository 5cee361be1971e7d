# ----------------------------------------------------------------------
# test_func_stimulus.py   register schedule of the func bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import func_stimulus                                # noqa: E402
from arrsteer import MeasurementError               # noqa: E402
from arrsteer.table import ADDR_CFG, entry_word     # noqa: E402

NS = func_stimulus.NS


def replay(plan):
    """Outputs (f180, code) after each LOAD, from the pin vectors alone."""
    names = func_stimulus.COLUMNS
    table, shift, count, outputs = {}, 0, 0, []
    previous = dict.fromkeys(names, 0)
    for _, levels in plan.vectors():
        pins = dict(zip(names, levels))
        if pins["CSB"]:
            count = 0
        elif pins["SCK"] and not previous["SCK"]:
            shift = ((shift << 1) | pins["SDI"]) & 0xFFFF
            count += 1
            if count == 16:
                count = 0
                if not shift >> 15:
                    table[(shift >> 10) & 0x1F] = shift & 0x3FF
        if pins["LOAD"] and not previous["LOAD"]:
            state = sum(pins[f"STATE{bit}"] << bit for bit in range(4))
            word = table[state]
            outputs.append(((word >> 6) & 1, word & 0x3F))
        previous = pins
    return outputs, table


def test_every_plateau_loads_its_code_in_both_bit_states():
    outputs, table = replay(func_stimulus.schedule())
    expected = [(f180, code) for code in func_stimulus.CODES for f180 in (0, 1)]
    assert outputs == expected
    assert table[ADDR_CFG] == 0
    assert table[0] == entry_word(0, 63) and table[1] == entry_word(1, 63)


def test_cen_slots_mark_the_configuration_data_bits():
    plan = func_stimulus.schedule()
    marked = [(time, levels) for time, levels in plan.vectors() if any(levels[-3:])]
    assert [levels[-3:] for _, levels in marked] == [(1, 0, 0), (1, 0, 0), (0, 1, 0), (0, 1, 0),
                                                   (0, 0, 1), (0, 0, 1)]
    assert marked[0][0] == func_stimulus.WRITES_START + 13 * func_stimulus.SCK_PERIOD


def test_windows_move_with_the_plateaus():
    first = func_stimulus.plateau_start(0)
    assert first == 4100 * NS
    assert func_stimulus.plateau_start(8) - first == 8 * 1670 * NS


def test_load_near_a_write_of_its_entry_is_refused(monkeypatch):
    monkeypatch.setattr(func_stimulus, "FIRST_LOAD", 680 * NS)
    with pytest.raises(MeasurementError, match="within two SCK periods"):
        func_stimulus.schedule()


def test_writes_into_a_carrier_window_are_refused(monkeypatch):
    monkeypatch.setattr(func_stimulus, "START", 3900 * NS)
    with pytest.raises(MeasurementError, match="after the first carrier window"):
        func_stimulus.schedule()


def test_vector_file(tmp_path):
    path = tmp_path / "vectors.txt"
    func_stimulus.write_vectors(func_stimulus.schedule(), path)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert all(len(row) == 1 + len(func_stimulus.COLUMNS) for row in rows)
    assert rows[0][1:4] == ["0s", "0s", "1s"]
