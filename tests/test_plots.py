"""Tests of the datasheet plot readers."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import butterfly  # noqa: E402
import run_files  # noqa: E402
import wake  # noqa: E402
from kumiko import snm  # noqa: E402

VDD = 1.2
MAX_PNG_BYTES = 60_000


def write_table(path, columns, names=None):
    names = names or list(columns)
    header = " ".join(["time", *(f"v({name})" for name in names if name != "time")])
    data = np.column_stack([columns[name] for name in names])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data) + "\n")


def simple_table(points=200):
    time = np.linspace(0, 10e-9, points)
    return {"time": time, "clk": np.where((time % 2e-9) > 1e-9, VDD, 0.0), "xdut.vwlr": np.full(points, 1.07)}


# wrdata tables

def test_table_reads_columns_by_node(tmp_path):
    columns = simple_table()
    write_table(tmp_path / "wave.txt", columns)
    waves = run_files.read_table(tmp_path / "wave.txt", ["xdut.vwlr", "clk"])
    assert np.allclose(waves["clk"], columns["clk"])
    assert np.allclose(waves["xdut.vwlr"], 1.07)


def test_missing_table_fails(tmp_path):
    with pytest.raises(run_files.RunError, match="missing"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_empty_table_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(run_files.RunError, match="empty"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_table_without_header_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1 2\n" * 200)
    with pytest.raises(run_files.RunError, match="header"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_absent_node_fails(tmp_path):
    write_table(tmp_path / "wave.txt", simple_table())
    with pytest.raises(run_files.RunError, match="no column for ready"):
        run_files.read_table(tmp_path / "wave.txt", ["clk", "ready"])


def test_garbled_row_fails(tmp_path):
    write_table(tmp_path / "wave.txt", simple_table())
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(run_files.RunError, match="line 51 is not numeric"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_short_row_fails(tmp_path):
    write_table(tmp_path / "wave.txt", simple_table())
    with open(tmp_path / "wave.txt", "a") as handle:
        handle.write("1.1e-08 0.0\n")
    with pytest.raises(run_files.RunError, match="fields"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_truncated_table_fails(tmp_path):
    write_table(tmp_path / "wave.txt", simple_table(points=20))
    with pytest.raises(run_files.RunError, match="rows"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_time_running_back_fails(tmp_path):
    columns = simple_table()
    columns["time"] = columns["time"][::-1]
    write_table(tmp_path / "wave.txt", columns)
    with pytest.raises(run_files.RunError, match="time"):
        run_files.read_table(tmp_path / "wave.txt", ["clk"])


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(run_files.crossings(time, wave, 0.25), [0.25])
    assert np.allclose(run_files.crossings(time, wave, 0.25, rising=False), [2.75])


# printed figures and run headers

def test_figures_take_the_last_value(tmp_path):
    (tmp_path / "run.log").write_text("t_q = 1e-9\nnoise line\nt_q                 =  2.5e-09 at= 3\n"
                                      "t_wake_ns = 4.1e+01\n")
    figures = run_files.read_figures(tmp_path / "run.log", ["t_q", "t_wake_ns"])
    assert figures == {"t_q": 2.5e-9, "t_wake_ns": 41.0}


def test_absent_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_wake_ns = 41\n")
    with pytest.raises(run_files.RunError, match="no figure v_first"):
        run_files.read_figures(tmp_path / "run.log", ["t_wake_ns", "v_first"])


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_wake_ns = fourty\n")
    with pytest.raises(run_files.RunError, match="not a number"):
        run_files.read_figures(tmp_path / "run.log", ["t_wake_ns"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(run_files.RunError, match="missing"):
        run_files.read_figures(tmp_path / "run.log", ["t_wake_ns"])


def test_conditions_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n")
    assert run_files.read_conditions(tmp_path) == "tt, 1.2 V, 27 C"


def test_deck_without_conditions_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* some other title\n")
    with pytest.raises(run_files.RunError, match="corner"):
        run_files.read_conditions(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(run_files.RunError, match="did 'signoff sim"):
        run_files.run_folder(tmp_path, "wake_trace")


# butterfly square

@pytest.mark.parametrize("case", ["snm_tt", "snm_weak_qb_pulldown"])
def test_square_spans_the_q_high_lobe(case):
    q_forced, qb_free, _ = snm.load_half(CASES / f"{case}_q.txt")
    qb_forced, q_free, _ = snm.load_half(CASES / f"{case}_qb.txt")
    corner_q, corner_qb, side = run_files.q_high_square(q_forced, qb_free, qb_forced, q_free)
    assert side == pytest.approx(snm.lobe_squares(q_forced, qb_free, qb_forced, q_free)[0])

    # lower-left corner on the Q-forced half, upper-right corner on the QB-forced half
    assert corner_q > corner_qb
    assert np.interp(corner_q, q_forced, qb_free) == pytest.approx(corner_qb, abs=2e-3)
    assert np.interp(corner_qb + side, qb_forced, q_free) == pytest.approx(corner_q + side, abs=2e-3)


def test_butterfly_half_that_is_garbled_fails(tmp_path):
    shutil.copy(CASES / "snm_tt_q.txt", tmp_path / "snm_q.txt")
    (tmp_path / "snm_qb.txt").write_text("0.0 1.2 oops\n" * 100)
    with pytest.raises(run_files.RunError, match="not a numeric table"):
        run_files.read_butterfly(tmp_path)


def butterfly_run(out, bench, case, snm_mv=None):
    folder = out / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"{case}_q.txt", folder / "snm_q.txt")
    shutil.copy(CASES / f"{case}_qb.txt", folder / "snm_qb.txt")
    if snm_mv is None:
        snm_mv = snm.measure(folder)[0]
    (folder / "post.log").write_text(f"snm_mv = {snm_mv:.3f}\n")
    (folder / "run.log").write_text("vwl_mv              =  1.068800e+03\n")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")


def test_butterfly_draws_from_two_runs(tmp_path):
    butterfly_run(tmp_path / "rail", "snm", "snm_tt")
    butterfly_run(tmp_path / "vdd", "snm_vdd", "snm_weak_qb_pulldown")
    out = tmp_path / "butterfly.png"
    status = butterfly.main(["--rail", str(tmp_path / "rail"), "--vdd", str(tmp_path / "vdd"),
                             "--commit", "test", "--out", str(out)])
    assert status == 0
    assert 0 < out.stat().st_size < MAX_PNG_BYTES


def test_butterfly_disagreeing_with_its_run_fails(tmp_path, capsys):
    butterfly_run(tmp_path / "rail", "snm", "snm_tt", snm_mv=123.0)
    butterfly_run(tmp_path / "vdd", "snm_vdd", "snm_tt")
    status = butterfly.main(["--rail", str(tmp_path / "rail"), "--vdd", str(tmp_path / "vdd"),
                             "--commit", "test", "--out", str(tmp_path / "butterfly.png")])
    assert status == 1
    assert "the run printed 123.000 mV" in capsys.readouterr().err
    assert not (tmp_path / "butterfly.png").exists()


def test_butterfly_without_runs_fails(tmp_path, capsys):
    status = butterfly.main(["--rail", str(tmp_path / "rail"), "--vdd", str(tmp_path / "vdd"),
                             "--commit", "test", "--out", str(tmp_path / "butterfly.png")])
    assert status == 1
    assert "missing" in capsys.readouterr().err


# wake-up waveforms

RELEASE = 30.5e-9
EDGES = [45e-9, 55e-9, 65e-9]
Q_RISE = 67e-9


def step(time, at, low=0.0, high=VDD, falling=False):
    """A 0.1 ns ramp from low to high (or back) centred on at."""
    ramp = np.clip((time - at) / 0.1e-9 + 0.5, 0, 1)
    return low + (high - low) * (1 - ramp if falling else ramp)


def wake_run(out, t_wake_ns=None, garble=False):
    folder = out / "spec" / "wake_trace" / "tt"
    folder.mkdir(parents=True)
    time = np.linspace(0, 100e-9, 4001)
    clock = sum(step(time, 5e-9 + 10e-9 * cycle) - step(time, 10e-9 + 10e-9 * cycle) for cycle in range(10))
    columns = {
        "time": time,
        "clk": clock,
        "pd": step(time, RELEASE, falling=True),
        "ready": step(time, EDGES[1] + 0.5e-9),
        "xdut.vwlr": step(time, EDGES[0] + 2e-9, low=1.07, high=VDD, falling=True),
        "xdut.vddp": step(time, EDGES[0] + 2e-9),
        "xdut.hdr_n0": step(time, EDGES[0] + 0.3e-9, falling=True),
    }
    for segment in (1, 2, 3):
        columns[f"xdut.hdr_n{segment}"] = step(time, EDGES[1] + 0.3e-9, falling=True)
    for bit in range(16):
        columns[f"q{bit}"] = step(time, Q_RISE) if bit in (2, 3) else np.zeros_like(time)
    write_table(folder / "wake.txt", columns, ["time", *wake.NODES])
    if garble:
        with open(folder / "wake.txt", "a") as handle:
            handle.write("1.0e-07 garbled\n")

    if t_wake_ns is None:
        t_wake_ns = (Q_RISE - RELEASE) * 1e9
    (folder / "run.log").write_text(
        f"supply = {VDD}\nt_release = {RELEASE}\nt_e1 = {EDGES[0]}\nt_e3 = {EDGES[-1]}\n"
        f"t_first_edge_ns = {(EDGES[-1] - RELEASE) * 1e9}\nt_wake_ns = {t_wake_ns}\n"
        f"v_first = 1.07\nrail_error_mv = 0.05\n")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")


def test_wake_reads_edges_and_valid_time(tmp_path):
    wake_run(tmp_path)
    run = wake.read_run(tmp_path, "tt")
    assert run["release"] == pytest.approx(RELEASE, abs=1e-12)
    assert np.allclose(run["edges"], EDGES, atol=1e-12)
    assert run["bit"] == "q2"
    assert run["valid"] == pytest.approx(Q_RISE, abs=1e-12)
    assert run["rail"] == pytest.approx(1.07)


def test_wake_draws(tmp_path):
    wake_run(tmp_path)
    out = tmp_path / "wake.png"
    assert wake.main(["--run", str(tmp_path), "--commit", "test", "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < MAX_PNG_BYTES


def test_wake_disagreeing_with_its_run_fails(tmp_path, capsys):
    wake_run(tmp_path, t_wake_ns=30.0)
    assert wake.main(["--run", str(tmp_path), "--commit", "test", "--out", str(tmp_path / "wake.png")]) == 1
    assert "t_wake_ns" in capsys.readouterr().err


def test_wake_garbled_table_fails(tmp_path, capsys):
    wake_run(tmp_path, garble=True)
    assert wake.main(["--run", str(tmp_path), "--commit", "test", "--out", str(tmp_path / "wake.png")]) == 1
    assert "fields" in capsys.readouterr().err


def test_wake_without_run_fails(tmp_path, capsys):
    assert wake.main(["--run", str(tmp_path), "--commit", "test", "--out", str(tmp_path / "wake.png")]) == 1
    assert "missing" in capsys.readouterr().err
