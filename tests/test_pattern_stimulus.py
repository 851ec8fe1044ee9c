"""Pattern bench stimulus."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIRST_ACCESS_EDGE = 3


def load_stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STIMULUS = load_stimulus()
BENCHES = {
    "pattern": STIMULUS.checkerboard,
    "pattern_inverse": lambda address: STIMULUS.checkerboard(address) ^ 0xFFFF,
}


def preload_of(name):
    """Word of every address from the .ic lines of a committed stimulus file."""
    words = {}
    text = (ROOT / "benches" / "stim" / f"{name}.inc").read_text()
    for bit, address, level in re.findall(r"v\(xdut\.xarr\.xcol(\d+)\.q(\d+)\)=(\S+)", text):
        if level == "{vdd}":
            words[int(address)] = words.get(int(address), 0) | 1 << int(bit)
        else:
            words.setdefault(int(address), 0)
    return words


def reads_of(cycles, preload, rows_of=lambda address: {address}):
    """Words read by a memory whose address reaches the rows that rows_of gives."""
    cells = dict(preload)
    reads = []
    for write, address, data in cycles:
        rows = rows_of(address)
        if write:
            for row in rows:
                cells[row] = data
        else:
            values = {cells[row] for row in rows}
            # two selected rows that disagree read as neither
            reads.append(values.pop() if len(values) == 1 else None)
    return reads


def deck_reads(written):
    """(edge, address, word) of every read, as the deck's control block expects them."""
    expected = []
    for read in range(17):
        if read < 1:
            edge, address, inverse = 18, 15, 1 - written
        else:
            edge, address, inverse = 19 + read, 16 - read, written
        word = STIMULUS.checkerboard(address)
        expected.append((edge, address, word ^ 0xFFFF if inverse else word))
    return expected


def aliasing_decoders():
    """Decoders that ignore one address bit: stuck low, stuck high, or both rows selected."""
    for bit in range(4):
        mask = 1 << bit
        yield f"a{bit} low", lambda address, mask=mask: {address & ~mask}
        yield f"a{bit} high", lambda address, mask=mask: {address | mask}
        yield f"a{bit} both", lambda address, mask=mask: {address & ~mask, address | mask}


@pytest.mark.parametrize("name", BENCHES)
def test_preload_is_inverse_of_written(name):
    cycles, words = STIMULUS.pattern_cycles(BENCHES[name])
    assert preload_of(name) == words
    written = {address: data for write, address, data in cycles if write}
    assert sorted(written) == list(range(16))
    assert all(words[address] == written[address] ^ 0xFFFF for address in written)


def test_every_cell_flips_both_ways():
    assert all(preload_of("pattern")[a] == preload_of("pattern_inverse")[a] ^ 0xFFFF for a in range(16))


@pytest.mark.parametrize("name, written", [("pattern", 0), ("pattern_inverse", 1)])
def test_deck_expects_what_is_read(name, written):
    cycles, words = STIMULUS.pattern_cycles(BENCHES[name])
    reads = [(FIRST_ACCESS_EDGE + index, address) for index, (write, address, _) in enumerate(cycles) if not write]
    values = reads_of(cycles, words)
    assert [(edge, address, value) for (edge, address), value in zip(reads, values)] == deck_reads(written)


@pytest.mark.parametrize("name", BENCHES)
def test_every_word_read_after_its_write(name):
    cycles, _ = STIMULUS.pattern_cycles(BENCHES[name])
    last_write = {address: index for index, (write, address, _) in enumerate(cycles) if write}
    last_read = {address: index for index, (write, address, _) in enumerate(cycles) if not write}
    assert all(last_read[address] > last_write[address] for address in range(16))


@pytest.mark.parametrize("name", BENCHES)
def test_aliasing_decoder_reads_wrong(name):
    cycles, words = STIMULUS.pattern_cycles(BENCHES[name])
    good = reads_of(cycles, words)
    for label, rows_of in aliasing_decoders():
        print(f"{name}: decoder with {label}")
        assert reads_of(cycles, words, rows_of) != good, label
