# ----------------------------------------------------------------------
# table.py   trim table to register frames and back
# ----------------------------------------------------------------------

import argparse
import json
import re
from dataclasses import dataclass
from pathlib import Path

from arrsteer import MeasurementError, run

STATES      = 16
CODES       = 64
CEN_STATES  = 8
ADDR_CFG    = 16
ADDR_OUT    = 17
ADDRESSES   = 32
READ        = 1 << 15
DATA_BITS   = 10
HEX_LINE    = re.compile(r"^[0-9a-fA-F]{4}$")


@dataclass(frozen=True)
class Table:
    """Centring state and the (F180, code) of each beam state."""
    cen:    int
    states: tuple

    def __post_init__(self):
        _whole(self.cen, "centring state", CEN_STATES)
        if len(self.states) != STATES:
            raise MeasurementError(f"{len(self.states)} table entries, {STATES} expected")
        for state, entry in enumerate(self.states):
            if len(entry) != 2:
                raise MeasurementError(f"state {state}: entry {entry!r} is not (f180, code)")
            _whole(entry[0], f"state {state}: f180", 2)
            _whole(entry[1], f"state {state}: code", CODES)

    def output(self, state):
        """Outputs after LOAD with STATE: {CEN, F180, D} as one 10-bit word."""
        _whole(state, "state", STATES)
        f180, code = self.states[state]
        return (self.cen << 7) | entry_word(f180, code)


def _whole(value, name, limit):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MeasurementError(f"{name} {value!r} is not a whole number")
    if not 0 <= value < limit:
        raise MeasurementError(f"{name} {value} is outside 0 to {limit - 1}")
    return value


# ----------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------

def entry_word(f180, code):
    return (_whole(f180, "f180", 2) << 6) | _whole(code, "code", CODES)


def write_frame(address, data):
    _whole(address, "address", ADDRESSES)
    if address == ADDR_OUT:
        raise MeasurementError("address 17 is read only")
    return (address << DATA_BITS) | _whole(data, "data", 1 << DATA_BITS)


def read_frame(address):
    return READ | (_whole(address, "address", ADDRESSES) << DATA_BITS)


def write_frames(table):
    """Configuration first, then entries 0 to 15."""
    frames = [write_frame(ADDR_CFG, table.cen)]
    frames += [write_frame(state, entry_word(*entry)) for state, entry in enumerate(table.states)]
    return frames


def read_frames():
    """Entries 0 to 15, then the configuration."""
    return [read_frame(address) for address in range(STATES)] + [read_frame(ADDR_CFG)]


def decode(frame):
    """(read, address, data) of one frame."""
    _whole(frame, "frame", 1 << 16)
    return bool(frame & READ), (frame >> DATA_BITS) & (ADDRESSES - 1), frame & ((1 << DATA_BITS) - 1)


def from_frames(frames):
    """Table that a sequence of write frames leaves, later frames winning."""
    words = {}
    for frame in frames:
        read, address, data = decode(frame)
        if not read and address <= ADDR_CFG:
            words[address] = data
    missing = sorted(set(range(ADDR_CFG + 1)) - set(words))
    if missing:
        raise MeasurementError(f"no write frame for addresses {missing}")
    return from_readback([words[address] for address in range(ADDR_CFG + 1)])


# ----------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------

def from_readback(words):
    """Table from the words read at addresses 0 to 16, in that order."""
    words = list(words)
    if len(words) != STATES + 1:
        raise MeasurementError(f"{len(words)} words read back, {STATES + 1} expected")
    for address, word in enumerate(words):
        _whole(word, f"address {address}: read word", 1 << DATA_BITS)
        spare = word >> (7 if address < STATES else 3)
        if spare:
            raise MeasurementError(f"address {address}: garbled read word {word:#05x}, "
                                   f"bits above its field are set")
    states = tuple(((word >> 6) & 1, word & 0x3F) for word in words[:STATES])
    return Table(cen=words[STATES], states=states)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_case(path):
    """Table from a JSON trim result: {"cen": N, "states": [{"f180": B, "code": C}, ...]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        data = json.loads(path.read_text())
        states = tuple((entry["f180"], entry["code"]) for entry in data["states"])
        cen = data["cen"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled trim result ({error!r})") from error
    return Table(cen=cen, states=states)


def write_case(path, table):
    """Trim result as JSON, in the form read_case reads."""
    lines = ",\n".join(f'  {{"f180": {f180}, "code": {code}}}' for f180, code in table.states)
    Path(path).write_text(f'{{\n "cen": {table.cen},\n "states": [\n{lines}\n ]\n}}\n')


def format_frames(frames):
    return "".join(f"{frame:04x}\n" for frame in frames)


def parse_frames(text):
    """Frames from hex lines; `//` comments and blank lines are skipped."""
    frames = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.split("//")[0].strip()
        if not word:
            continue
        if not HEX_LINE.match(word):
            raise MeasurementError(f"line {number}: {line!r} is not a 16-bit hex frame")
        frames.append(int(word, 16))
    if not frames:
        raise MeasurementError("no frames")
    return frames


def format_expect(table):
    return "".join(f"{table.output(state):03x}\n" for state in range(STATES))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m arrsteer.table",
        description="Frames that write a trim table into arrsteer_ctrl and read it back.")
    parser.add_argument("case", help="trim result as JSON (cen, sixteen states of f180 and code)")
    parser.add_argument("--frames", required=True, help="hex file of write then read frames")
    parser.add_argument("--expect", help="hex file of the outputs after LOAD of each state")
    arguments = parser.parse_args(argv)

    table = read_case(arguments.case)
    frames = write_frames(table) + read_frames()
    Path(arguments.frames).write_text(format_frames(frames))
    if arguments.expect:
        Path(arguments.expect).write_text(format_expect(table))
    print(f"{len(frames)} frames for centring state {table.cen} written to {arguments.frames}")


if __name__ == "__main__":
    run(main)
