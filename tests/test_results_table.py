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


def test_drawn_benches_are_marked_extracted(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "delay"\nfigure = "access.t"\nmax = 4.0\n'
                      '[[spec]]\nname = "margin"\nfigure = "snm.m"\nmin = 50\n'
                      '[[spec]]\nname = "later"\nfigure = "access.u"\nmax = 1\n')
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'delay,tt,2.0,ns,schematic\n'
                      'margin,tt,290,mV,schematic\n')
    result = run(str(values), "--limits", str(limits), "--run", "x", "--drawn", "access")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| delay | at most 4 | ns | 2 |  |  |  |  | extracted slice |" in lines
    assert "| margin | at least 50 | mV | 290 |  |  |  |  | schematic |" in lines
    assert "| later | at most 1 |  |  |  |  |  |  | not measured |" in lines


def test_sampled_rows_show_their_worst_sample_in_both_orders(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "error"\nfigure = "r.e"\nsamples = 3\nmax = 10\n'
                      '[[spec]]\nname = "split"\nfigure = "r.s"\nsamples = 3\nmin = 100\n')
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'error,tt sample 1,2.5,mV,schematic\n'
                      'error,tt sample 2,7.5,mV,schematic\n'
                      'error,tt sample 3,1.5,mV,schematic\n'
                      'split,ss_cold sample 1,120,mV,schematic\n'
                      'split,ss_cold sample 2,180,mV,schematic\n'
                      'split,ss_cold sample 3,110,mV,schematic\n')
    result = run(str(values), "--limits", str(limits), "--run", "x")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| error | at most 10 | mV | 7.5 |  |  |  |  | schematic |" in lines
    assert "| split | at least 100 | mV |  | 110 |  |  |  | schematic |" in lines


def test_model_benches_are_marked_model(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "agreement"\nfigure = "model.e"\nmax = 10\n'
                      '[[spec]]\nname = "delay"\nfigure = "access.t"\nmax = 4.0\n')
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'agreement,ss_cold,4.2,%,schematic\n'
                      'delay,tt,2.0,ns,schematic\n')
    result = run(str(values), "--limits", str(limits), "--run", "x", "--drawn", "access", "--model", "model")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| agreement | at most 10 | % |  | 4.2 |  |  |  | model, against a read of the extracted slice |" in lines
    assert "| delay | at most 4 | ns | 2 |  |  |  |  | extracted slice |" in lines


def test_named_sources_replace_the_netlist_word(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "failures"\nfigure = "seq_tb.failures"\nmax = 0\n'
                      '[[spec]]\nname = "slack"\nfigure = "seq_flow.s"\nmin = 0\n')
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'failures,tt,0,,configured\n'
                      'slack,tt,0.1,ns,configured\n')
    result = run(str(values), "--limits", str(limits), "--run", "x", "--source", "seq_tb=RTL in Icarus")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| failures | at most 0 |  | 0 |  |  |  |  | RTL in Icarus |" in lines
    assert "| slack | at least 0 | ns | 0.1 |  |  |  |  | configured |" in lines
    assert run(str(values), "--limits", str(limits), "--run", "x", "--source", "seq_tb").returncode == 1
