"""Readers for the datasheet runs."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kumiko import snm  # noqa: E402

MIN_ROWS = 100
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
RUN_HEADER = re.compile(r"^\* run at (\S+), (\S+) V, (\S+) C")
SQUARE_TOLERANCE = 1e-9


class RunError(Exception):
    pass


def run_folder(out, bench, corner="tt"):
    """Folder of one deck run under a signoff sim --out folder."""
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: missing; did 'signoff sim ... {bench} --corner {corner}' run?")
    return folder


def node_name(vector):
    name = vector.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, nodes):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise RunError(f"{path}: empty")

    # map the header to columns
    header = [node_name(vector) for vector in lines[0].split()]
    if not header or header[0] != "time":
        raise RunError(f"{path}: first line is not a header starting with time")
    absent = [node for node in nodes if node not in header]
    if absent:
        raise RunError(f"{path}: no column for {', '.join(absent)}")

    # parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RunError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}: line {number} is not numeric") from None
    if len(rows) < MIN_ROWS:
        raise RunError(f"{path}: {len(rows)} rows, expected at least {MIN_ROWS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise RunError(f"{path}: time does not rise")
    return {name: data[:, header.index(name)] for name in ["time", *nodes]}


def read_figures(path, names):
    """Values that a deck printed as 'name = number'; the last one of each name wins."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    absent = [name for name in names if name not in figures]
    if absent:
        raise RunError(f"{path}: no figure {', '.join(absent)}")
    return figures


def read_conditions(folder):
    """Corner, supply and temperature from the first line of a run's deck."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        match = RUN_HEADER.match(handle.readline())
    if not match:
        raise RunError(f"{path}: first line does not name the corner, supply and temperature")
    corner, vdd, temp = match.groups()
    return f"{corner}, {vdd} V, {temp} C"


def crossings(time, wave, level, rising=True):
    """Interpolated times at which a wave crosses a level in one direction."""
    above = wave > level
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[starts]) / (wave[starts + 1] - wave[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def read_butterfly(folder):
    """Both halves of one run's butterfly, through the SNM bench's own reader."""
    try:
        q_forced, qb_free, vdd = snm.load_half(Path(folder) / snm.RIGHT_HALF)
        qb_forced, q_free, _ = snm.load_half(Path(folder) / snm.LEFT_HALF)
    except snm.CurveError as error:
        raise RunError(str(error)) from None
    return q_forced, qb_free, qb_forced, q_free, vdd


def q_high_square(q_forced, qb_free, qb_forced, q_free):
    """Lower-left corner (Q, QB) and side of the largest square in the Q-high lobe."""
    try:
        side, _ = snm.lobe_squares(q_forced, qb_free, qb_forced, q_free)
    except snm.CurveError as error:
        raise RunError(str(error)) from None

    # rebuild the gap along the diagonal as lobe_squares does
    right_across = q_forced - qb_free
    right_along = q_forced + qb_free
    left_across = (q_free - qb_forced)[::-1]
    left_along = (q_free + qb_forced)[::-1]
    low = max(right_across[0], left_across[0])
    high = min(right_across[-1], left_across[-1])
    across = np.union1d(right_across, left_across)
    across = across[(across >= low) & (across <= high)]
    gap = np.interp(across, left_across, left_along) - np.interp(across, right_across, right_along)

    # place the square at the widest gap past the first opposite crossing
    below = np.flatnonzero(gap < -snm.CROSSING_TOLERANCE)
    if side <= 0 or not below.size:
        raise RunError("the Q-high lobe is empty")
    widest = below[0] + int(np.argmax(gap[below[0]:]))
    if abs(gap[widest] / 2 - side) > SQUARE_TOLERANCE:
        raise RunError(f"square of {gap[widest] / 2:.6f} V does not match lobe_squares' {side:.6f} V")
    along = np.interp(across[widest], right_across, right_along)
    return (along + across[widest]) / 2, (along - across[widest]) / 2, side
