# ----------------------------------------------------------------------
# test_table.py   trim table frames and read-back
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from arrsteer import MeasurementError
from arrsteer.table import (Table, decode, format_expect, format_frames, from_frames,
                            from_readback, main, parse_frames, read_case, read_frame,
                            read_frames, write_case, write_frame, write_frames)

CASE = Path(__file__).parent / "cases" / "table_case.json"


def case_table():
    return read_case(CASE)


# ----------------------------------------------------------------------
# Frames of a known table
# ----------------------------------------------------------------------

def test_write_frames_typed_by_hand():
    frames = write_frames(case_table())
    assert len(frames) == 17
    assert frames[0] == 0x4005          # address 16, CEN 5
    assert frames[1] == 0x001B          # entry 0: F180 0, code 27
    assert frames[2] == 0x041F          # entry 1: F180 0, code 31
    assert frames[9] == 0x2049          # entry 8: F180 1, code 9
    assert frames[16] == 0x3C6F         # entry 15: F180 1, code 47


def test_read_frames_typed_by_hand():
    frames = read_frames()
    assert frames[0] == 0x8000
    assert frames[15] == 0xBC00
    assert frames[16] == 0xC000
    assert read_frame(17) == 0xC400


def test_expected_outputs_typed_by_hand():
    lines = format_expect(case_table()).split()
    assert len(lines) == 16
    assert lines[0] == "29b"            # CEN 5, F180 0, code 27
    assert lines[8] == "2c9"            # CEN 5, F180 1, code 9
    assert lines[15] == "2ef"


def test_swapped_address_or_bit_order_shows():
    frames = write_frames(case_table())
    reversed_bits = [int(f"{frame:016b}"[::-1], 2) for frame in frames]
    assert reversed_bits != frames
    table = from_frames(frames)
    assert table.states[0] != table.states[1]
    assert from_frames([frames[0]] + frames[1:][::-1]) == table      # order of writes is free
    swapped = list(frames)
    swapped[1], swapped[2] = write_frame(1, 27), write_frame(0, 31)
    assert from_frames(swapped) != table


def test_decode():
    assert decode(0x4005) == (False, 16, 5)
    assert decode(0xC400) == (True, 17, 0)
    assert decode(0x3C6F) == (False, 15, 0x6F)


# ----------------------------------------------------------------------
# Round trips
# ----------------------------------------------------------------------

def test_readback_round_trip():
    table = case_table()
    words = [(f180 << 6) | code for f180, code in table.states] + [table.cen]
    assert from_readback(words) == table


def test_frames_file_round_trip():
    frames = write_frames(case_table()) + read_frames()
    assert parse_frames(format_frames(frames)) == frames
    assert parse_frames("// header\n4005 // CEN\n\n001b\n") == [0x4005, 0x001B]


def test_case_file_round_trip(tmp_path):
    write_case(tmp_path / "table.json", case_table())
    assert (tmp_path / "table.json").read_text() == CASE.read_text()


def test_later_write_wins():
    frames = write_frames(case_table()) + [write_frame(3, 0x7F)]
    assert from_frames(frames).states[3] == (1, 63)


def test_command_line(tmp_path):
    frames, expect = tmp_path / "frames.hex", tmp_path / "expect.hex"
    main([str(CASE), "--frames", str(frames), "--expect", str(expect)])
    assert parse_frames(frames.read_text())[:17] == write_frames(case_table())
    assert len(parse_frames(frames.read_text())) == 34
    assert expect.read_text().split()[0] == "29b"


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def states_with(state, entry):
    states = list(case_table().states)
    states[state] = entry
    return tuple(states)


@pytest.mark.parametrize("code", [64, -1, 100])
def test_code_outside_range_refused(code):
    with pytest.raises(MeasurementError, match="code"):
        Table(cen=0, states=states_with(4, (0, code)))


def test_f180_not_a_bit_refused():
    with pytest.raises(MeasurementError, match="f180"):
        Table(cen=0, states=states_with(4, (2, 10)))


@pytest.mark.parametrize("state", [16, -1])
def test_state_outside_range_refused(state):
    with pytest.raises(MeasurementError, match="state"):
        case_table().output(state)


@pytest.mark.parametrize("count", [15, 17, 0])
def test_wrong_number_of_entries_refused(count):
    states = (case_table().states * 2)[:count]
    with pytest.raises(MeasurementError, match="entries"):
        Table(cen=0, states=states)


def test_centring_state_outside_range_refused():
    with pytest.raises(MeasurementError, match="centring"):
        Table(cen=8, states=case_table().states)


def test_garbled_readback_refused():
    table = case_table()
    words = [(f180 << 6) | code for f180, code in table.states] + [table.cen]
    with pytest.raises(MeasurementError, match="garbled"):
        from_readback(words[:3] + [words[3] | 0x80] + words[4:])
    with pytest.raises(MeasurementError, match="garbled"):
        from_readback(words[:-1] + [0x3FF])
    with pytest.raises(MeasurementError, match="17 expected"):
        from_readback(words[:-1])
    with pytest.raises(MeasurementError, match="whole number"):
        from_readback(words[:-1] + ["5"])


def test_write_to_read_only_address_refused():
    with pytest.raises(MeasurementError, match="read only"):
        write_frame(17, 0)


def test_missing_entry_in_frames_refused():
    with pytest.raises(MeasurementError, match="no write frame"):
        from_frames(write_frames(case_table())[:-1])


def test_garbled_frames_file_refused():
    with pytest.raises(MeasurementError, match="line 2"):
        parse_frames("4005\n40g5\n")
    with pytest.raises(MeasurementError, match="no frames"):
        parse_frames("// nothing\n")


def test_missing_and_garbled_case_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_case(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cen": 1, "states": [{"f180": 0}]}')
    with pytest.raises(MeasurementError, match="garbled"):
        read_case(garbled)
    garbled.write_text("{not json")
    with pytest.raises(MeasurementError, match="garbled"):
        read_case(garbled)
