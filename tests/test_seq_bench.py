"""Sequencer Icarus benches and their runner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = "tb/seq_sim.py"
WORK = ROOT / "build" / "tests" / "seq_bench"
FAULT = ROOT / "tests" / "faults" / "seq_rail_select_early.patch"


def run_bench(bench, name, *arguments, **environment):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = subprocess.run([sys.executable, RUNNER, bench, *arguments], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), **environment})
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", result.stdout)
    assert len(values) == 1, f"{len(values)} lines of {name}"
    return int(values[0])


def test_bench_passes_on_rtl():
    result = run_bench("seq_tb", "rtl", "--design", "rtl")
    assert result.returncode == 0
    assert figure(result, "failures") == 0
    assert "coverage 0 bins missing" in result.stdout


def test_reset_passes_on_rtl():
    result = run_bench("seq_reset", "reset_rtl", "--design", "rtl")
    assert result.returncode == 0
    assert figure(result, "unknown_outputs") == 0


def test_fault_is_counted():
    folder = WORK / "fault_source"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "kumiko_seq.sv", folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(FAULT)], check=True)

    result = run_bench("seq_tb", "fault", "--source", str(folder / "rtl" / "kumiko_seq.sv"))
    assert result.returncode == 0
    assert figure(result, "failures") > 0
    assert "expected WAKE1" in result.stdout


def mutant(name, old, new):
    """A copy of the RTL with one instance changed, in its own folder."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = (ROOT / "rtl" / "kumiko_seq.sv").read_text()
    assert text.count(old) == 1, f"{old!r} not found once in the RTL"
    source = folder / "kumiko_seq.sv"
    source.write_text(text.replace(old, new))
    return source


# Mutants of the clock gate: the latch left uncleared by reset, CLK reaching
# the latch while asleep, and the OR gate fed behind the first gate, where
# clearing the latch while asleep lets the gated clock dip and rise again
GATE_MUTANTS = [
    ("uncleared", ".RESET_B(RST_N)", ".RESET_B(1'b1)", None),
    ("running", ".A(CLK), .B(clock_enable)", ".A(CLK), .B(1'b1)", "toggled asleep with PD high"),
    ("or_behind", ".X(gated_clock), .A(CLK)", ".X(gated_clock), .A(clock_in)", "false rising edge"),
]


@pytest.mark.parametrize("name, old, new, message", GATE_MUTANTS, ids=[m[0] for m in GATE_MUTANTS])
def test_clock_gate_mutant_fails(name, old, new, message):
    source = mutant(f"{name}_source", old, new)
    result = run_bench("seq_tb", name, "--source", str(source))
    assert result.returncode == 0
    assert figure(result, "failures") > 0
    if message:
        assert message in result.stdout


def test_garbled_design_fails():
    result = run_bench("seq_tb", "garbled", "--source", "tests/cases/seq_garbled.sv")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_design_fails():
    result = run_bench("seq_reset", "missing", "--source", "tests/cases/no_such_design.sv")
    assert result.returncode != 0
    assert "design not found" in result.stderr
    assert "unknown_outputs =" not in result.stdout


def test_missing_kit_fails():
    result = run_bench("seq_tb", "nokit", "--design", "rtl", PDK_ROOT="/nokit")
    assert result.returncode != 0
    assert "kit model not found" in result.stderr
    assert "failures =" not in result.stdout
