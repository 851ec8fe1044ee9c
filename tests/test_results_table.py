"""Results table written from a sign-off run's values."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results_table.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_rows_land_in_their_corner_columns(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "delay"\nfigure = "b.t"\nmax = 4.0\n'
                      '[[spec]]\nname = "spread"\nfigure = "b.s"\nstatistic = "sigma"\nstretch = true\n')
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'delay,ff_hot,1.5,ns,schematic\n'
                      'delay,ss_cold,3.5,ns,schematic\n'
                      '"spread","tt, sigma of 50 samples",14.2,mV,schematic\n')
    result = run(str(values), "--limits", str(limits), "--run", "a test run")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| delay | at most 4 | ns |  | 3.5 | 1.5 |  |  | schematic |" in lines
    assert "| spread | enters a goal | mV | 14.2 |  |  |  |  | schematic |" in lines
    assert lines[-1] == "Figures from a test run."


def test_missing_or_empty_values_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "delay"\nfigure = "b.t"\nmax = 4.0\n')
    assert run(str(tmp_path / "none.csv"), "--limits", str(limits), "--run", "x").returncode == 1
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    assert run(str(empty), "--limits", str(limits), "--run", "x").returncode == 1
