"""Hygiene of the hand-written and generated SPICE levels."""

import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVELS = sorted((ROOT / "spice").glob("*.spice"))
MAX_CALL_NODES = 90


def subcircuits(path):
    """Yield (name, ports, body lines as tokens) of every subcircuit in a file."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for block in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        lines = block.splitlines()
        header = [token for token in lines[0].split() if "=" not in token]
        body = []
        for line in lines[1:]:
            if line.lower().startswith(".ends"):
                break
            if line and line[0] not in "*.":
                body.append(line.split())
        yield header[0], header[1:], body


def nodes_of(tokens):
    words = [token for token in tokens if "=" not in token]
    if words[0][0] in "xX":
        return words[1:-1]
    if words[0][0] in "rRcCvV":
        return words[1:3]
    return []


def long_calls(path):
    """Subcircuit calls with more nodes than ngspice handles safely."""
    return [f"{name}: {tokens[0]} has {len(nodes_of(tokens))} nodes"
            for name, _, body in subcircuits(path)
            for tokens in body
            if tokens[0][0] in "xX" and len(nodes_of(tokens)) > MAX_CALL_NODES]


def case_clashes(path):
    """Node names of one subcircuit that differ only in case."""
    found = []
    for name, ports, body in subcircuits(path):
        spellings = defaultdict(set)
        for node in ports + [node for tokens in body for node in nodes_of(tokens)]:
            spellings[node.lower()].add(node)
        found += [f"{name}: {sorted(value)}" for value in spellings.values() if len(value) > 1]
    return found


def test_levels_found():
    assert LEVELS, "no SPICE levels under spice/"


@pytest.mark.parametrize("path", LEVELS, ids=lambda path: path.name)
def test_calls_stay_short(path):
    # ngspice renames a node that shares a parameter's name once a call has 100 nodes
    assert long_calls(path) == []


@pytest.mark.parametrize("path", LEVELS, ids=lambda path: path.name)
def test_no_names_differ_only_in_case(path):
    # SPICE node names are case-insensitive, so WE and we are one net
    assert case_clashes(path) == []


def test_checks_find_their_faults(tmp_path):
    deck = tmp_path / "faulty.spice"
    ports = " ".join(f"P{index}" for index in range(MAX_CALL_NODES + 1))
    deck.write_text(f".subckt faulty WE VDD VSS\nX1 {ports} leaf\nX2 we VDD VSS leaf2 size=2\n.ends faulty\n")
    assert len(long_calls(deck)) == 1
    assert case_clashes(deck) == ["faulty: ['WE', 'we']"]


def test_parameters_are_not_nodes(tmp_path):
    deck = tmp_path / "sized.spice"
    deck.write_text(".subckt sized A B\nX1 A B leaf wire={wire}\n.ends sized\n")
    assert long_calls(deck) == []
    assert case_clashes(deck) == []
