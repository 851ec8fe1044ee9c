"""Model bench: block runs, the transistor read and the read-failure model."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kumiko import model
from kumiko.snm import CurveError, load_half, lobe_squares

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
# CI's grid: the stretch row only asks whether the macro holds at 1.0 V, so the
# lowest VDD that CI prints is an upper bound; make vdd-sweep runs the full curve
VDD_GRID = (1.00,)
COMPARE_PS = (100, 200, 300)
SHIFT = 0.01    # V, threshold shift of the sensitivity runs
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# devices of the sensitivity runs, in the order of the decks' lists
CELL_CURRENT_DEVICES = ("xmaxl", "xmpdl")
SNM_DEVICES = ("xmaxl", "xmpdl", "xmpul", "xmaxr", "xmpdr", "xmpur")
# One of each pair of the symmetric amplifier; its twin counts twice
OFFSET_DEVICES = ("xmnl", "xmpl", "xmisl", "xmtail")
OFFSET_TWINS = (2, 2, 2, 1)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set; run the bench through signoff")
    return value


def vdd_grid(corner_vdd):
    """VDD points of the failure curve, from KUMIKO_MODEL_VDDS (low:high:step) if set."""
    text = os.environ.get("KUMIKO_MODEL_VDDS")
    if text:
        try:
            low, high, step = (float(part) for part in text.split(":"))
        except ValueError:
            raise model.ModelError(f"KUMIKO_MODEL_VDDS reads '{text}', not low:high:step") from None
        count = int(math.floor((high - low) / step + 1e-6)) + 1
        points = [round(low + k * step, 4) for k in range(count)] + [high]
    else:
        points = list(VDD_GRID)
    return sorted(set(points) | {round(corner_vdd, 4)})


# Run folders

class Runner:
    """Writes one folder for each VDD, with the header at that VDD, and runs decks there."""

    def __init__(self, work, header, netlist):
        self.work = Path(work)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).read_text()
        if not re.search(r"^\.param vdd=", self.header, re.M):
            raise model.ModelError("the header sets no .param vdd")
        pdk = environment("PDK_ROOT")
        self.osdi = [Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi" / name for name in OSDI]
        for path in self.osdi:
            if not path.is_file():
                raise model.ModelError(f"{path} is missing")

    def folder(self, vdd, loads):
        folder = self.work / f"vdd_{vdd:.3f}"
        folder.mkdir(parents=True, exist_ok=True)
        header = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:.4f}", self.header, flags=re.M)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(self.netlist)
        (folder / "loads.spice").write_text(loads)
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        init += [f"osdi {path}" for path in self.osdi]
        init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        return folder

    def run(self, folder, deck):
        shutil.copy(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / f"{deck}.log").write_text(text)
        if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
            tail = "\n".join(text.splitlines()[-15:])
            raise model.ModelError(f"{deck} at {folder.name} failed:\n{tail}")
        return text


def row_loads():
    """Loads of the word line and SAE block: the drawn slices, with every bitline on the supply.

    The schematic bitcell and sense amplifier carry the kit's pre-layout
    estimates, which made the word line 11 ps and SAE 5 ps slower than the
    drawn slices at tt, so the row is built from the extracted slice itself.
    """
    word_lines = " ".join(f"wl{w}" for w in reversed(range(16)))
    lines = ["* sixteen slices, bitlines held at the supply, every cell at 0"]
    for bit in range(16):
        lines.append(f"xcol{bit} {word_lines} pchb sae wde din dinb out{bit} outb{bit} "
                     f"vdd vdd vdd vdd 0 kumiko_column")
        for address in range(16):
            lines.append(f".ic v(xcol{bit}.q{address})=0 v(xcol{bit}.qb{address})={{vdd}}")
    return "\n".join(lines) + "\n"


def echoed(text, tag, what):
    """Rows of 'tag index-or-device ... value' lines that a deck echoes."""
    rows = [line.split() for line in text.splitlines() if line.startswith(tag + " ")]
    if not rows:
        raise model.ModelError(f"{what}: no '{tag}' lines in its log")
    return rows


# Block runs at one VDD

def block_results(runner, vdd, loads, sizes):
    folder = runner.folder(vdd, loads)
    results = {"vdd": vdd}

    # word line at the cells and SAE; at low supply SAE can miss the read phase
    text = runner.run(folder, "wordline")
    results["sae_fired"] = model.read_figures(text, ["sae_fired"], "wordline")["sae_fired"] > 0.5
    if not results["sae_fired"]:
        return results
    results["wl_sae_ps"] = model.read_figures(text, ["wl_sae_ps"], "wordline")["wl_sae_ps"]
    wave = model.read_table(folder / "wordline.txt", 4, "wordline")
    results["time"], results["word_line"] = wave[:, 1], wave[:, 3]

    # cell current tables
    runner.run(folder, "current")
    tables = [model.CellCurrent.from_sweep(model.read_table(folder / f"current_{k}.txt", 4, "current"))
              for k in range(1 + len(CELL_CURRENT_DEVICES))]
    results["cells"] = tables

    # bitline capacitance
    text = runner.run(folder, "capacitance")
    figures = model.read_figures(text, ["c_bl_ff", "precharge_mv"], "capacitance")
    results["c_bl"] = figures["c_bl_ff"] * 1e-15
    results["precharge"] = figures["precharge_mv"] * 1e-3

    # read SNM, both lobes, nominal and each device moved
    text = runner.run(folder, "snm")
    lobes = []
    for index in range(1 + len(SNM_DEVICES)):
        try:
            q_forced, qb_free, _ = load_half(folder / f"snm_{index}_q.txt")
            qb_forced, q_free, _ = load_half(folder / f"snm_{index}_qb.txt")
            lobes.append(lobe_squares(q_forced, qb_free, qb_forced, q_free))
        except CurveError as error:
            raise model.ModelError(f"snm butterfly {index}: {error}") from None
    results["lobes"] = np.array(lobes)

    # sense offset, nominal and each device moved
    text = runner.run(folder, "offset")
    rows = echoed(text, "offset", "offset")
    if len(rows) != 1 + len(OFFSET_DEVICES):
        raise model.ModelError(f"offset: {len(rows)} results, expected {1 + len(OFFSET_DEVICES)}")
    offsets = np.array([float(row[-1]) for row in rows]) * 1e-3
    if np.any(np.abs(offsets) > 0.059):
        raise model.ModelError("offset: a bisection ended at the edge of its range")
    results["offsets"] = offsets
    return results


def failure(results, sizes):
    """Split at SAE, its spread, the read SNM and the failure probabilities at one VDD."""
    vdd = results["vdd"]
    if not results["sae_fired"]:
        return {"vdd_v": vdd, "split_mv": math.nan, "split_sigma_mv": math.nan,
                "wl_sae_ps": math.nan, "c_bl_ff": math.nan, "snm_q_high_mv": math.nan,
                "snm_q_low_mv": math.nan, "snm_sigma_mv": math.nan, "snm_low_sigma_mv": math.nan,
                "offset_mean_mv": math.nan, "offset_sigma_mv": math.nan,
                "p_sense": 1.0, "p_upset": math.nan, "p_macro": 1.0}
    at_sae = results["wl_sae_ps"] * 1e-12
    time, word_line, c_bl = results["time"], results["word_line"], results["c_bl"]
    precharge = results["precharge"]
    splits = [model.bitline_split(time, word_line, cell, c_bl, precharge, [at_sae])[0]
              for cell in results["cells"]]

    # spread of the split from the read path's thresholds
    cell_sizes, amp_sizes = sizes
    split_sensitivity = [(moved - splits[0]) / SHIFT for moved in splits[1:]]
    split_sigma = model.mismatch_sigma(
        split_sensitivity,
        [model.threshold_sigma(model.A_VT_NMOS, *cell_sizes[name]) for name in CELL_CURRENT_DEVICES])

    # read SNM of each lobe
    vt_cell = [model.threshold_sigma(model.A_VT_PMOS if "xmpu" in name else model.A_VT_NMOS,
                                     *cell_sizes[name]) for name in SNM_DEVICES]
    lobes = results["lobes"]
    snm_mean = lobes[0]
    snm_sigma = [model.mismatch_sigma((lobes[1:, side] - lobes[0, side]) / SHIFT, vt_cell)
                 for side in range(2)]

    # sense offset
    vt_amp = [model.threshold_sigma(model.A_VT_PMOS if name[2] == "p" or "xmis" in name
                                    else model.A_VT_NMOS, *amp_sizes[name])
              for name in OFFSET_DEVICES]
    offsets = results["offsets"]
    offset_mean = offsets[0]
    offset_sigma = model.mismatch_sigma(
        np.repeat((offsets[1:] - offsets[0]) / SHIFT, OFFSET_TWINS), np.repeat(vt_amp, OFFSET_TWINS))

    p_sense = model.sense_failure_probability(splits[0], split_sigma, offset_mean, offset_sigma)
    p_upset = model.cell_failure_probability(*(model.upset_probability(m, s)
                                               for m, s in zip(snm_mean, snm_sigma)))
    p_cell = model.cell_failure_probability(p_sense, p_upset)
    return {
        "vdd_v": vdd,
        "split_mv": splits[0] * 1e3,
        "split_sigma_mv": split_sigma * 1e3,
        "wl_sae_ps": results["wl_sae_ps"],
        "c_bl_ff": c_bl * 1e15,
        "snm_q_high_mv": snm_mean[0] * 1e3,
        "snm_q_low_mv": snm_mean[1] * 1e3,
        "snm_sigma_mv": snm_sigma[0] * 1e3,
        "snm_low_sigma_mv": snm_sigma[1] * 1e3,
        "offset_mean_mv": offset_mean * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "p_sense": p_sense,
        "p_upset": p_upset,
        "p_macro": model.macro_failure_probability(p_cell),
    }


# Transistor reference

def reference(runner, vdd):
    folder = runner.folder(vdd, "")
    text = runner.run(folder, "reference")
    names = ["wl_sae_ps", "split_sae_mv", "bl_sae_mv"] + [f"split_{t}_mv" for t in COMPARE_PS]
    return model.read_figures(text, names, "reference")


def main():
    try:
        work = Path(environment("SIGNOFF_DIR"))
        corner_vdd = float(environment("SIGNOFF_VDD"))
        netlist_path = environment("SIGNOFF_NETLIST")
        runner = Runner(work, environment("SIGNOFF_HEADER"), netlist_path)
        netlist = runner.netlist
        sizes = (model.device_sizes(netlist, "kumiko_bitcell"),
                 model.device_sizes(netlist, "kumiko_senseamp"))
        loads = row_loads()

        # transistor read of the column
        log(f"transistor read of the column at {corner_vdd:.3f} V")
        truth = reference(runner, corner_vdd)

        # model at every VDD of the grid
        rows = []
        corner_results = None
        for vdd in vdd_grid(corner_vdd):
            log(f"block runs at {vdd:.3f} V")
            results = block_results(runner, vdd, loads, sizes)
            row = failure(results, sizes)
            log(f"{vdd:.3f} V: split {row['split_mv']:.1f} mV (sigma {row['split_sigma_mv']:.1f}), "
                f"SNM {row['snm_q_high_mv']:.1f}/{row['snm_q_low_mv']:.1f} mV "
                f"(sigma {row['snm_sigma_mv']:.1f}), offset sigma {row['offset_sigma_mv']:.2f} mV, "
                f"macro failure {row['p_macro']:.3g}")
            rows.append(row)
            if abs(vdd - corner_vdd) < 1e-6:
                corner_results = results

        # model against the transistors at the corner's VDD
        if not corner_results["sae_fired"]:
            raise model.ModelError("SAE missed the read phase at the corner's own supply")
        time, word_line = corner_results["time"], corner_results["word_line"]
        cell, c_bl = corner_results["cells"][0], corner_results["c_bl"]
        compare = [t * 1e-12 for t in COMPARE_PS] + [corner_results["wl_sae_ps"] * 1e-12]
        predicted = model.bitline_split(time, word_line, cell, c_bl, corner_results["precharge"],
                                        compare) * 1e3
        measured = [truth[f"split_{t}_mv"] for t in COMPARE_PS] + [truth["split_sae_mv"]]
        errors = [model.percent_error(p, m) for p, m in zip(predicted, measured)]
        for t, p, m, e in zip(COMPARE_PS, predicted, measured, errors):
            log(f"split {t} ps after the word line: model {p:.1f} mV, transistors {m:.1f} mV ({e:+.1f}%)")
        log(f"split at SAE: model {predicted[-1]:.1f} mV at {corner_results['wl_sae_ps']:.1f} ps, "
            f"transistors {measured[-1]:.1f} mV at {truth['wl_sae_ps']:.1f} ps ({errors[-1]:+.1f}%)")

        # both splits against time up to SAE, for the datasheet's plot
        wave = model.read_table(work / f"vdd_{corner_vdd:.3f}" / "reference_split.txt", 4, "reference")
        end = max(truth["wl_sae_ps"], corner_results["wl_sae_ps"]) * 1e-12
        keep = (wave[:, 1] >= time[0]) & (wave[:, 1] <= end)
        curve_time = np.unique(wave[keep, 1])
        curve_model = model.bitline_split(time, word_line, cell, c_bl, corner_results["precharge"],
                                          curve_time)
        curve_truth = np.interp(curve_time, wave[:, 1], wave[:, 3])
        with open(work / "model_split.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(("time_ps", "transistor_mv", "model_mv"))
            for row in zip(curve_time * 1e12, curve_truth * 1e3, curve_model * 1e3):
                writer.writerow([f"{value:.4f}" for value in row])

        vmin, bound = model.minimum_vdd([r["vdd_v"] for r in rows], [r["p_macro"] for r in rows])
        log(f"minimum VDD {vmin:.3f} V{' (every point of the grid passes, so an upper bound)' if bound else ''}")
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # the failure curve, for the datasheet's plot
    with open(work / "model_vdd.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    corner = next(r for r in rows if abs(r["vdd_v"] - corner_vdd) < 1e-6)
    print(f"dv_error_pct = {abs(errors[-1]):.3f}")
    for t, e in zip(COMPARE_PS, errors):
        print(f"dv_error_{t}ps_pct = {abs(e):.3f}")
    print(f"dv_model_mv = {predicted[-1]:.3f}")
    print(f"dv_transistor_mv = {measured[-1]:.3f}")
    print(f"sae_delay_model_ps = {corner_results['wl_sae_ps']:.2f}")
    print(f"sae_delay_transistor_ps = {truth['wl_sae_ps']:.2f}")
    print(f"c_bl_ff = {corner['c_bl_ff']:.3f}")
    print(f"snm_sigma_model_mv = {corner['snm_sigma_mv']:.3f}")
    print(f"offset_mean_model_mv = {corner['offset_mean_mv']:.3f}")
    print(f"offset_sigma_model_mv = {corner['offset_sigma_mv']:.3f}")
    print(f"split_sigma_model_mv = {corner['split_sigma_mv']:.3f}")
    print(f"log10_macro_failure = {math.log10(max(corner['p_macro'], 1e-300)):.2f}")
    print(f"vmin_v = {vmin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
