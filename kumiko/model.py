"""Read failure of the kumiko-sram macro against VDD."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.stats import norm

# Pelgrom coefficients of the kit's lv MOS mismatch model, V um
A_VT_NMOS = 3.9e-3
A_VT_PMOS = 2.2e-3

MACRO_CELLS = 256
CELLS_PER_BITLINE = 16
TARGET_FAILURE = 1e-3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# Block results

def read_table(path, columns, what):
    """Numeric table of a block run, with exactly the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what}: {path.name} is missing")
    if path.stat().st_size == 0:
        raise ModelError(f"{what}: {path.name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{what}: {path.name} is not a numeric table ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise ModelError(f"{what}: {path.name} has {data.shape[0]} rows of {data.shape[1]} "
                         f"columns, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{what}: {path.name} holds a value that is not finite")
    return data


def read_figures(text, names, what):
    """Figures printed as 'name = value' by a block run."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{what}: {match.group(1)} reads '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{what}: no {', '.join(missing)} in its log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ModelError(f"{what}: {', '.join(bad)} is not finite")
    return found


def subckt_lines(netlist, subckt):
    """Words of each element line inside one subcircuit of a netlist."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            yield words


def device_sizes(netlist, subckt):
    """Width and length in um of every MOS of one subcircuit, by instance name."""
    sizes = {}
    for words in subckt_lines(netlist, subckt):
        if words[0][0] in "xX" and any(w.startswith("sg13_lv_") for w in words):
            values = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                sizes[words[0].lower()] = (to_um(values["w"]), to_um(values["l"]))
            except KeyError:
                raise ModelError(f"{subckt}: {words[0]} has no w or l") from None
    if not sizes:
        raise ModelError(f"no MOS found in subcircuit {subckt}")
    return sizes


def to_um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise ModelError(f"size '{value}' is not in um")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


def node_capacitance(netlist, subckt, node):
    """Sum of the capacitors of one subcircuit that touch a node, in F."""
    values = [spice_number(words[3]) for words in subckt_lines(netlist, subckt)
              if words[0][0] in "cC" and node in words[1:3]]
    return sum(values, 0.0)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.lower())
    if not match:
        raise ModelError(f"value '{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Bitline discharge

class CellCurrent:
    """I_cell(V_BL, V_WL) into the cell from its bitline, from a DC sweep."""

    def __init__(self, v_bl, v_wl, current):
        self.v_bl = np.unique(v_bl)
        self.v_wl = np.unique(v_wl)
        if self.v_bl.size * self.v_wl.size != len(current) or self.v_bl.size < 2 or self.v_wl.size < 2:
            raise ModelError("cell current is not a full grid of bitline and word line voltages")
        order = np.lexsort((v_bl, v_wl))
        grid = np.asarray(current)[order].reshape(self.v_wl.size, self.v_bl.size).T
        self.table = RegularGridInterpolator((self.v_bl, self.v_wl), grid)

    def __call__(self, v_bl, v_wl):
        v_bl = np.clip(v_bl, self.v_bl[0], self.v_bl[-1])
        v_wl = np.clip(v_wl, self.v_wl[0], self.v_wl[-1])
        return float(self.table((v_bl, v_wl)))

    @classmethod
    def from_sweep(cls, data):
        """Rows of V_BL, V_WL, V_BL again and the current, as wrdata writes them."""
        return cls(data[:, 0], data[:, 1], data[:, 3])


def bitline_split(time, word_line, cell, capacitance, precharge, at):
    """Split between the bitlines at the given times.

    C dV_BL/dt = -I_cell(V_BL, V_WL(t)) - 15 I_cell(V_BL, 0), from the start of
    the word line waveform. The other bitline holds its precharge level.
    """
    leaking = CELLS_PER_BITLINE - 1

    def slope(t, v_bl):
        v_wl = np.interp(t, time, word_line)
        return [-(cell(v_bl[0], v_wl) + leaking * cell(v_bl[0], 0.0)) / capacitance]

    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ModelError("a split is asked for outside the word line waveform")
    solution = solve_ivp(slope, (time[0], at.max()), [precharge], t_eval=np.sort(at),
                         max_step=2e-12, rtol=1e-6, atol=1e-7)
    if not solution.success:
        raise ModelError(f"bitline integration failed: {solution.message}")
    split = precharge - solution.y[0]
    return split[np.argsort(np.argsort(at))]


# Mismatch

def threshold_sigma(coefficient, width_um, length_um):
    return coefficient / math.sqrt(width_um * length_um)


def mismatch_sigma(sensitivities, threshold_sigmas):
    """sigma = sqrt(sum (dX/dVT_i sigma_VT_i)^2) over independent devices."""
    return math.sqrt(sum((s * t) ** 2 for s, t in zip(sensitivities, threshold_sigmas)))


# Read failure

def gaussian_tail(z):
    """P(x > mean + z sigma)."""
    return float(norm.sf(z))


def upset_probability(snm_mean, snm_sigma):
    """P(read SNM < 0)."""
    return gaussian_tail(snm_mean / snm_sigma)


def sense_failure_probability(split, split_sigma, offset_mean, offset_sigma):
    """P(split at SAE < offset), for the worse sign of the offset's mean."""
    margin = split - abs(offset_mean)
    return gaussian_tail(margin / math.hypot(split_sigma, offset_sigma))


def cell_failure_probability(*probabilities):
    """A cell fails when any of its independent mechanisms does."""
    return -math.expm1(sum(math.log1p(-p) for p in probabilities))


def macro_failure_probability(cell_failure, cells=MACRO_CELLS):
    return -math.expm1(cells * math.log1p(-cell_failure))


def minimum_vdd(vdd, failure, target=TARGET_FAILURE):
    """Lowest VDD from which the macro fails with at most the target probability.

    Between grid points log10 of the probability is taken as linear in VDD.
    Returns the VDD and whether it is only an upper bound (every point passes).
    """
    order = np.argsort(vdd)
    vdd = np.asarray(vdd, dtype=float)[order]
    failure = np.asarray(failure, dtype=float)[order]
    passing = failure <= target
    if not passing[-1]:
        raise ModelError(f"the macro fails with probability {failure[-1]:.3g} even at "
                         f"{vdd[-1]:.3f} V")
    last_fail = np.flatnonzero(~passing)
    if last_fail.size == 0:
        return float(vdd[0]), True
    low = last_fail[-1]
    high = low + 1
    log_low = math.log10(failure[low])
    log_high = math.log10(max(failure[high], 1e-300))
    fraction = (math.log10(target) - log_low) / (log_high - log_low)
    return float(vdd[low] + fraction * (vdd[high] - vdd[low])), False


def worst_error(errors):
    """The error farthest from zero, with its sign."""
    errors = list(errors)
    if not errors:
        raise ModelError("no errors to compare")
    return max(errors, key=abs)


def percent_error(model, reference):
    if reference == 0:
        raise ModelError("the transistor split is zero")
    return 100.0 * (model - reference) / reference
