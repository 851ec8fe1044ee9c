"""Sequencer SPICE netlist from Yosys write_spice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "scripts/seq_spice.tcl"
NETLIST = ROOT / "build" / "rtl" / "kumiko_seq.v"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "tests" / "seq_netlist"
PORTS = ("CLK PD RST_N HDR_N3 HDR_N2 HDR_N1 HDR_N0 CLAMP PRST_N RAIL_EN WLS_EN ISO_N READY "
         "VDD VSS").split()


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    assert path.is_file(), f"kit cell netlist not found: {path}"
    return path


def kit_cells():
    """Port list and body of every kit subcircuit."""
    text = re.sub(r"\n\+", " ", kit_spice().read_text())
    cells = {}
    for block in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        lines = block.splitlines()
        header = [token for token in lines[0].split() if "=" not in token]
        cells[header[0]] = (header[1:], "\n".join(lines[1:]).split(".ends")[0])
    return cells


def write_spice(netlist, name, **environment):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    output = folder / "kumiko_seq.spice"
    command = ["yosys", "-q", "-p", f"tcl {SCRIPT} {netlist} {output.relative_to(ROOT)}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **environment})
    print(result.stdout, result.stderr)
    return result, output


def subcircuit(output):
    """Ports and instance lines of the one subcircuit in a written netlist."""
    ports, instances = None, []
    for line in output.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "xX":
            instances.append(fields)
    return ports, instances


@pytest.fixture(scope="module")
def sequencer():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; run make views"
    result, output = write_spice(NETLIST.relative_to(ROOT), "sequencer")
    assert result.returncode == 0, result.stderr
    return subcircuit(output)


def test_known_answer():
    result, output = write_spice("tests/cases/seq_spice_small.v", "small")
    assert result.returncode == 0, result.stderr
    ports, instances = subcircuit(output)
    assert ports == ["CLK", "D", "Q1", "Q0", "QB", "VDD", "VSS"]
    assert sorted(" ".join(fields) for fields in instances) == sorted([
        "Xhold_latch held D CLK VDD VSS sg13g2_dlhq_1",
        "X_1_ Q1 held VDD VSS sg13g2_inv_1",
        "Xout_0_ Q0 held VDD VSS sg13g2_buf_1",
        "X_2_ QB Q1 D VDD VSS sg13g2_nand2_1",
    ])


def test_ports_in_order(sequencer):
    ports, _ = sequencer
    assert ports == PORTS


def test_macro_call_matches(sequencer):
    ports, _ = sequencer
    calls = [line.split() for line in (ROOT / "spice" / "kumiko_sram.spice").read_text().splitlines()
             if line.split()[:1] == ["XSEQ"]]
    assert len(calls) == 1
    assert calls[0][-1] == "kumiko_seq"
    assert len(calls[0]) - 2 == len(ports)


def test_cells_known_to_kit(sequencer):
    _, instances = sequencer
    cells = kit_cells()
    assert instances
    for fields in instances:
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        assert cell in cells, f"{name}: {cell} is not a kit cell"
        assert len(nodes) == len(cells[cell][0]), f"{name}: {len(nodes)} nodes for {cell}"
        assert nodes[-2:] == ["VDD", "VSS"], f"{name}: supplies {nodes[-2:]}"
        assert not any(node.startswith("_NC") for node in nodes), f"{name}: unconnected pin"


def test_instance_names_unique(sequencer):
    _, instances = sequencer
    names = [fields[0].lower() for fields in instances]
    assert len(names) == len(set(names))


def test_hold_latch_reachable(sequencer):
    _, instances = sequencer
    latches = [fields for fields in instances if fields[0] == "Xhold_latch"]
    assert len(latches) == 1, "no instance Xhold_latch for the benches' .ic"
    pins, body = kit_cells()["sg13g2_dlhrq_1"]
    assert latches[0][-1] == "sg13g2_dlhrq_1"
    assert latches[0][1 + pins.index("GATE")] == "clock_in"
    assert latches[0][1 + pins.index("RESET_B")] == "RST_N"
    assert re.search(r"\bqint\b", body), "the kit latch has no node qint"


def test_clock_stops_at_the_first_gates(sequencer):
    # CLK may drive only the AND gate in front of the latch and the OR gate
    _, instances = sequencer
    cells = kit_cells()
    loads = sorted((fields[0], fields[-1], cells[fields[-1]][0][index])
                   for fields in instances for index, node in enumerate(fields[1:-1]) if node == "CLK")
    assert loads == [("Xclock_gate", "sg13g2_or2_1", "A"), ("Xclock_input", "sg13g2_and2_1", "A")]
    named = {fields[0]: fields for fields in instances}
    assert named["Xclock_input"][1:3] == ["clock_in", "CLK"]
    assert named["Xclock_block"][-1] == "sg13g2_nand3_1"
    assert named["Xclock_block"][1:5] == ["clock_enable", "HDR_N0", "hold_latched", "PD"]
    assert named["Xclock_input"][3] == "clock_enable"


def test_missing_netlist_fails():
    result, output = write_spice("build/rtl/no_such_netlist.v", "missing")
    assert result.returncode != 0
    assert "gate-level netlist not found" in result.stdout + result.stderr
    assert not output.exists()


def test_missing_kit_fails():
    result, output = write_spice("tests/cases/seq_spice_small.v", "nokit", PDK_ROOT="/nokit")
    assert result.returncode != 0
    assert "kit cell netlist not found" in result.stdout + result.stderr
    assert not output.exists()


def test_unknown_cell_fails():
    result, output = write_spice("tests/cases/seq_spice_unknown_cell.v", "unknown_cell")
    assert result.returncode != 0
    assert "sg13g2_nand9_1" in result.stdout + result.stderr
    assert not output.exists()
