"""Table of the crossing runs, written from signoff sim's printed output."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "table.py"
CASES = ROOT / "tests" / "cases" / "crossings"


def run(tmp_path, *logs):
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, logs), "--commit", "abc1234", "--out", str(out)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out.read_text() if out.exists() else ""


def cells(table):
    """Rows of the list-table as lists of cells."""
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_clean_runs_pass_and_keep_their_figures(tmp_path):
    result, table = run(tmp_path, CASES / "offset-ss_hot.log", CASES / "snm-fs_cold.log")
    assert result.returncode == 0
    rows = cells(table)
    assert ["offset", "ss_hot", "offset_mv", "-17.5 .. 15.25 (sigma 7.5)", "printed"] in rows
    assert ["offset", "ss_hot", "resolve_ps", "98.5 .. 112.25 (sigma 3.1)", "printed"] in rows
    assert ["offset", "ss_hot", "sense_offset_mean", "-0.75 mV, at least -5, at most 5, ss_hot, mean of 50 samples",
            "met on the schematic"] in rows
    # intermediate measures carry no unit in their name and stay out
    assert not [row for row in rows if row[2] in ("out_start", "t_sae")]
    assert table.rstrip().endswith("Figures from commit abc1234.")
    assert "2 runs, 0 with a failure or a missed row" in result.stdout


def test_equal_rows_merge_under_their_common_name(tmp_path):
    result, table = run(tmp_path, CASES / "snm-fs_cold.log")
    rows = cells(table)
    names = [row[2] for row in rows[1:] if row[4] != "printed"]
    assert names == ["snm_mean", "snm_sigma_tt"]


def test_missed_rows_and_failed_runs_fail_in_either_order(tmp_path):
    logs = [CASES / "write-tt_low.log", CASES / "wake-ss_hot.log", CASES / "offset-ss_hot.log"]
    for order in (logs, logs[::-1]):
        result, table = run(tmp_path, *order)
        assert result.returncode == 1
        rows = cells(table)
        assert ["write", "tt_low", "write_bitline", "135 mV, at most 100, tt_low", "missed"] in rows
        assert ["wake", "ss_hot", "run", "ngspice: exit code 1; see build/crossings/wake-ss_hot/spec/wake/ss_hot/run.log",
                "failed"] in rows
        assert "write at tt_low: row cell_write tt_low; row write_bitline tt_low; exit status 1" in result.stdout
        assert "3 runs, 2 with a failure or a missed row" in result.stdout
        # sorted by bench, whatever the order given
        assert [row[0] for row in rows if row[0] != "Bench"][0] == "offset"


def test_garbled_or_missing_logs_fail(tmp_path):
    unexpected, _ = run(tmp_path, CASES / "garbled" / "access-ff_cold.log")
    assert unexpected.returncode == 1
    assert "unexpected line: Segmentation fault" in unexpected.stderr
    unfinished, _ = run(tmp_path, CASES / "garbled" / "leak-sf_hot.log")
    assert unfinished.returncode == 1
    assert "no exit status" in unfinished.stderr
    missing, _ = run(tmp_path, CASES / "pattern-tt_low.log")
    assert missing.returncode == 1
    misnamed = tmp_path / "offset.log"
    misnamed.write_text((CASES / "offset-ss_hot.log").read_text())
    result, _ = run(tmp_path, misnamed)
    assert result.returncode == 1
    assert "not BENCH-CROSSING.log" in result.stderr


def test_a_measure_let_fail_is_a_figure_and_an_unjudged_row_fails(tmp_path):
    result, table = run(tmp_path, CASES / "wake-ff_hot_low.log")
    assert result.returncode == 1
    rows = cells(table)
    assert ["wake", "ff_hot_low", "t_wake_ns", "41.337", "printed"] in rows
    assert not [row for row in rows if row[2] == "run"]
    assert "wake at ff_hot_low: row wl_rail_startup ff_hot_low; exit status 1" in result.stdout


def test_repeated_prints_give_a_range_without_sigma(tmp_path):
    result, table = run(tmp_path, CASES / "access-ss_hot.log")
    assert result.returncode == 0
    rows = cells(table)
    assert ["access", "ss_hot", "dv_se_mv", "202.77", "printed"] in rows
    assert not [row for row in rows if row[2] in ("run", "t_edge")]
