"""Tests of the latch-up and wide-metal rule script."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LU_LIMIT_UM = 20.0


def write_gds(path, shapes):
    """Write one top cell with (layer, x0, y0, x1, y1) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def measure(path):
    layout, top = rules.load(str(path))
    return rules.tie_distance(layout, top), rules.wide_violations(layout, top)


def nplus(x0, width=1.0):
    return [(rules.ACTIV, x0, 0.0, x0 + width, 1.0)]


def tie(x0):
    return [(rules.ACTIV, x0, 0.0, x0 + 0.5, 1.0),
            (rules.PSD, x0 - 0.03, -0.03, x0 + 0.53, 1.03),
            (rules.CONT, x0 + 0.17, 0.42, x0 + 0.33, 0.58)]


# N+ 1 um wide, its far edge at the distance from the tie's near edge
@pytest.mark.parametrize("distance", [19.0, 21.0])
@pytest.mark.parametrize("side", ["tie right", "tie left"])
def test_tie_distance(tmp_path, distance, side):
    gap = distance - 1.0
    if side == "tie right":
        shapes = nplus(0.0) + tie(1.0 + gap)
    else:
        shapes = tie(0.0) + nplus(0.5 + gap)
    worst, _ = measure(write_gds(tmp_path / "tie.gds", shapes))
    assert worst == pytest.approx(distance, abs=0.01)
    assert (worst <= LU_LIMIT_UM) == (distance < LU_LIMIT_UM)


@pytest.mark.parametrize("order", [(12.0, 19.0), (19.0, 12.0)])
def test_tie_worst_of_two(tmp_path, order):
    left, right = order
    shapes = nplus(0.0) + tie(left) + nplus(left + 0.5 + right - 1.0)
    worst, _ = measure(write_gds(tmp_path / "two.gds", shapes))
    assert worst == pytest.approx(19.0, abs=0.01)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = nplus(0.0) + tie(3.0) + [(rules.NWELL, 2.0, -1.0, 5.0, 2.0)]
    worst, _ = measure(write_gds(tmp_path / "well.gds", shapes))
    assert worst == rules.NO_TIE_UM


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = nplus(0.0) + tie(3.0)[:2] + tie(8.0)
    worst, _ = measure(write_gds(tmp_path / "open.gds", shapes))
    assert worst == pytest.approx(8.0, abs=0.01)


def wide_pair(name, width, run, gap, wide_left):
    """A line just wider than the rule's width beside a narrow one, over a run just above the rule's."""
    layer = rules.METALS[name]
    wide = width + 0.1
    narrow = 0.3 if name == "Metal1" else 0.4
    length = run + 0.5
    if wide_left:
        return [(layer, 0.0, 0.0, wide, length), (layer, wide + gap, 0.0, wide + gap + narrow, length)]
    return [(layer, 0.0, 0.0, narrow, length), (layer, narrow + gap, 0.0, narrow + gap + wide, length)]


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=lambda rule: f"{rule[0]}-{rule[1]}")
@pytest.mark.parametrize("wide_left", [True, False], ids=["wide left", "wide right"])
def test_wide_metal(tmp_path, rule, wide_left):
    name, width, run, space = rule
    at_space = wide_pair(name, width, run, space, wide_left)
    _, violations = measure(write_gds(tmp_path / "at.gds", at_space))
    assert violations == 0
    closer = wide_pair(name, width, run, space - 0.01, wide_left)
    _, violations = measure(write_gds(tmp_path / "closer.gds", closer))
    assert violations == 1


def test_line_at_the_width_is_not_wide(tmp_path):
    layer = rules.METALS["Metal1"]
    shapes = [(layer, 0.0, 0.0, 0.3, 2.0), (layer, 0.49, 0.0, 0.79, 2.0)]
    _, violations = measure(write_gds(tmp_path / "narrow.gds", shapes))
    assert violations == 0
    shapes = [(layer, 0.0, 0.0, 0.31, 2.0), (layer, 0.51, 0.0, 0.81, 2.0)]
    _, violations = measure(write_gds(tmp_path / "wide.gds", shapes))
    assert violations == 1


def test_short_run_is_free(tmp_path):
    layer = rules.METALS["Metal2"]
    shapes = [(layer, 0.0, 0.0, 1.0, 1.0), (layer, 1.2, 0.0, 1.6, 1.0)]
    _, violations = measure(write_gds(tmp_path / "short.gds", shapes))
    assert violations == 0


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    path = write_gds(tmp_path / "cell.gds", nplus(0.0) + tie(5.0))
    result = run_script(path)
    assert result.returncode == 0
    assert "tie_distance_um = 5.000" in result.stdout
    assert "wide_metal_violations = 0" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    result = run_script(path)
    assert result.returncode != 0
    assert "not a readable GDS file" in result.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", nplus(0.0) + tie(5.0))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = run_script(path, "--netlist", netlist)
    assert result.returncode != 0
    assert "no subcircuit top" in result.stderr
