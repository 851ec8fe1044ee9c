"""Tests of the read SNM square."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kumiko import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def step_inverter(threshold, width=1e-6):
    return [0.0, threshold, threshold + width, VDD], [VDD, VDD, 0.0, 0.0]


def ramp_inverter(start, stop):
    return [0.0, start, stop, VDD], [VDD, VDD, 0.0, 0.0]


def sample(knots, points=601):
    """Sample a piecewise-linear transfer curve on a sweep that holds its knots."""
    knot_in, knot_out = knots
    forced = np.union1d(np.linspace(0.0, VDD, points), knot_in)
    return forced, np.interp(forced, knot_in, knot_out)


def write_half(path, forced, free, vdd=VDD):
    np.savetxt(path, np.column_stack([forced, free, np.full_like(forced, vdd)]))


def write_run(folder, right, left):
    """Write the Q-forced half (QB of Q) and the QB-forced half (Q of QB)."""
    write_half(folder / "snm_q.txt", *right)
    write_half(folder / "snm_qb.txt", *left)


def run_entry(folder):
    """Run the module as the bench's post script does."""
    result = subprocess.run([sys.executable, "-m", "kumiko.snm"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def brute_force_q_high(right, left):
    """Grow a square from every point of the right half until it meets the left half."""
    q_forced, qb_free = right
    qb_forced, q_free = left
    q_corner = np.linspace(0.0, VDD, 4001)
    qb_corner = np.interp(q_corner, q_forced, qb_free)
    low = np.zeros_like(q_corner)
    high = np.full_like(q_corner, VDD)
    for _ in range(50):
        side = (low + high) / 2
        inside = q_corner + side <= np.interp(qb_corner + side, qb_forced, q_free)
        low = np.where(inside, side, low)
        high = np.where(inside, high, side)
    return low.max()


# known squares
@pytest.mark.parametrize("right_threshold, left_threshold", [(0.6, 0.6), (0.5, 0.7), (0.7, 0.5), (0.45, 0.55)])
def test_step_inverters(right_threshold, left_threshold):
    right = sample(step_inverter(right_threshold))
    left = sample(step_inverter(left_threshold))
    q_high, q_low = snm.lobe_squares(*right, *left)
    assert q_high == pytest.approx(min(VDD - right_threshold, left_threshold), abs=1e-5)
    assert q_low == pytest.approx(min(right_threshold, VDD - left_threshold), abs=1e-5)


def test_ramp_inverters_symmetric():
    curve = sample(ramp_inverter(0.4, 0.8))
    q_high, q_low = snm.lobe_squares(*curve, *curve)
    assert q_high == pytest.approx(0.4, abs=1e-9)
    assert q_low == pytest.approx(0.4, abs=1e-9)


def test_ramp_inverters_unequal():
    # Worked by hand: the Q-high square runs from (0.8, 0) to (1.12, 0.32),
    # the Q-low square from (0, 0.6) to (0.45, 1.05).
    right = sample(ramp_inverter(0.4, 0.8))
    left = sample(ramp_inverter(0.3, 0.6))
    q_high, q_low = snm.lobe_squares(*right, *left)
    assert q_high == pytest.approx(0.32, abs=1e-9)
    assert q_low == pytest.approx(0.45, abs=1e-9)


def test_smooth_inverters_against_brute_force():
    forced = np.linspace(0.0, VDD, 601)
    right = forced, VDD / 2 * (1 - np.tanh(9 * (forced - 0.55)))
    left = forced, 0.05 + (VDD - 0.05) / 2 * (1 - np.tanh(6 * (forced - 0.62)))
    q_high, _ = snm.lobe_squares(*right, *left)
    assert q_high == pytest.approx(brute_force_q_high(right, left), abs=2e-4)


def test_simulated_butterfly_against_brute_force():
    right = snm.load_half(CASES / "snm_tt_q.txt")[:2]
    left = snm.load_half(CASES / "snm_tt_qb.txt")[:2]
    q_high, q_low = snm.lobe_squares(*right, *left)
    assert q_high == pytest.approx(brute_force_q_high(right, left), abs=2e-4)
    assert 0.1 < q_low < 0.5


def test_simulated_lobe_assignment(tmp_path):
    # The QB pull-down gate was run 50 mV below Q, which raises the low level of
    # QB while Q is high, so only the Q-high lobe may shrink.
    nominal = snm.lobe_squares(*snm.load_half(CASES / "snm_tt_q.txt")[:2],
                               *snm.load_half(CASES / "snm_tt_qb.txt")[:2])
    weak = snm.lobe_squares(*snm.load_half(CASES / "snm_weak_qb_pulldown_q.txt")[:2],
                            *snm.load_half(CASES / "snm_weak_qb_pulldown_qb.txt")[:2])
    assert nominal[0] == pytest.approx(nominal[1], abs=1e-3)
    assert weak[0] == pytest.approx(0.2751, abs=1e-3)
    assert weak[1] == pytest.approx(0.3179, abs=1e-3)
    assert weak[0] < nominal[0] - 0.01
    assert weak[1] > nominal[1] + 0.01

    for half in ("q", "qb"):
        (tmp_path / f"snm_{half}.txt").write_text((CASES / f"snm_weak_qb_pulldown_{half}.txt").read_text())
    result, figures = run_entry(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"snm_mv": 275.1, "snm_small_mv": 275.1, "snm_large_mv": 317.9}, abs=1.0)


def test_deck_writes_the_halves_the_script_reads():
    deck = (ROOT / "benches" / "snm.sp").read_text()
    assert "wrdata snm_q.txt v(qb) v(vdd)" in deck
    assert "wrdata snm_qb.txt v(q) v(vdd)" in deck
    assert (snm.RIGHT_HALF, snm.LEFT_HALF) == ("snm_q.txt", "snm_qb.txt")


def test_thin_lobe():
    right = sample(step_inverter(1.15))
    left = sample(step_inverter(0.02))
    q_high, q_low = snm.lobe_squares(*right, *left)
    assert q_high == pytest.approx(0.02, abs=1e-5)
    assert q_low == pytest.approx(1.15, abs=1e-5)


def test_single_stable_state_reads_zero():
    # Gain of 0.5 everywhere: the halves cross once, and the open corners
    # between them must not count as lobes.
    forced = np.linspace(0.0, VDD, 601)
    curve = forced, VDD - 0.5 * forced
    assert snm.lobe_squares(*curve, *curve) == (0.0, 0.0)


# entry point and lobe order
def test_entry_reports_q_high_lobe(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.4, 0.8)), sample(ramp_inverter(0.3, 0.6)))
    result, figures = run_entry(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"snm_mv": 320.0, "snm_small_mv": 320.0, "snm_large_mv": 450.0}, abs=1e-3)


def test_entry_with_halves_swapped(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.3, 0.6)), sample(ramp_inverter(0.4, 0.8)))
    result, figures = run_entry(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"snm_mv": 450.0, "snm_small_mv": 320.0, "snm_large_mv": 450.0}, abs=1e-3)


@pytest.mark.parametrize("right_threshold, left_threshold, expected", [(0.5, 0.7, 700.0), (0.7, 0.5, 500.0)])
def test_entry_keeps_fixed_lobe(tmp_path, right_threshold, left_threshold, expected):
    write_run(tmp_path, sample(step_inverter(right_threshold)), sample(step_inverter(left_threshold)))
    result, figures = run_entry(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["snm_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["snm_small_mv"] == pytest.approx(500.0, abs=0.01)
    assert figures["snm_large_mv"] == pytest.approx(700.0, abs=0.01)


# inputs that must fail
def assert_fails(folder, message):
    result, figures = run_entry(folder)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_truncated_sweep_fails(tmp_path):
    forced, free = sample(ramp_inverter(0.4, 0.8))
    keep = forced <= 0.7
    write_run(tmp_path, (forced[keep], free[keep]), (forced, free))
    assert_fails(tmp_path, "sweep runs from")


def test_sweep_missing_its_start_fails(tmp_path):
    forced, free = sample(ramp_inverter(0.4, 0.8))
    keep = forced >= 0.1
    write_run(tmp_path, (forced, free), (forced[keep], free[keep]))
    assert_fails(tmp_path, "sweep runs from")


def test_missing_file_fails(tmp_path):
    write_half(tmp_path / snm.RIGHT_HALF, *sample(ramp_inverter(0.4, 0.8)))
    assert_fails(tmp_path, "missing")


def test_empty_file_fails(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.4, 0.8)), sample(ramp_inverter(0.4, 0.8)))
    (tmp_path / snm.LEFT_HALF).write_text("")
    assert_fails(tmp_path, "empty")


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.4, 0.8)), sample(ramp_inverter(0.4, 0.8)))
    lines = (tmp_path / snm.RIGHT_HALF).read_text().splitlines()
    lines[100] = "0.2 nan-ish 1.2"
    (tmp_path / snm.RIGHT_HALF).write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, "not a numeric table")


def test_cut_off_last_line_fails(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.4, 0.8)), sample(ramp_inverter(0.4, 0.8)))
    text = (tmp_path / snm.LEFT_HALF).read_text()
    (tmp_path / snm.LEFT_HALF).write_text(text[:-30])
    assert_fails(tmp_path, "not a numeric table")


def test_noise_instead_of_curve_fails(tmp_path):
    forced = np.linspace(0.0, VDD, 601)
    noise = np.random.default_rng(7).uniform(0.0, VDD, forced.size)
    write_run(tmp_path, (forced, noise), sample(ramp_inverter(0.4, 0.8)))
    assert_fails(tmp_path, "not a falling transfer curve")


def test_halves_at_different_supplies_fail(tmp_path):
    write_run(tmp_path, sample(ramp_inverter(0.4, 0.8)), sample(ramp_inverter(0.4, 0.8)))
    forced, free = sample(ramp_inverter(0.4, 0.8))
    write_half(tmp_path / snm.LEFT_HALF, forced * 1.1, free * 1.1, vdd=VDD * 1.1)
    assert_fails(tmp_path, "halves ran at")


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, "-m", "kumiko.snm"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
