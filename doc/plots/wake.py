"""Wake-up waveform plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_files  # noqa: E402

BENCH = "wake_trace"
TABLE = "wake.txt"
BITS = [f"q{bit}" for bit in range(16)]
NODES = ["clk", "pd", "ready", "xdut.vwlr", "xdut.vddp",
         "xdut.hdr_n3", "xdut.hdr_n2", "xdut.hdr_n1", "xdut.hdr_n0", *BITS]
FIGURES = ("supply", "t_release", "t_e1", "t_e3", "t_first_edge_ns", "t_wake_ns", "v_first", "rail_error_mv")
TIME_MATCH = 0.05e-9
VOLTAGE_MATCH = 1e-3
EDGES = 3
LANE = 0.6


def check(name, drawn, printed, tolerance):
    if abs(drawn - printed) > tolerance:
        raise run_files.RunError(f"{name} reads {drawn:.6g} from the waveforms, but the run printed {printed:.6g}")


def read_run(out, corner):
    """Waveforms, edges and figures of one wake_trace run, checked against each other."""
    folder = run_files.run_folder(out, BENCH, corner)
    print(f"wake: reading {folder}")
    waves = run_files.read_table(folder / TABLE, NODES)
    figures = run_files.read_figures(folder / "run.log", FIGURES)
    time = waves["time"]
    half = figures["supply"] / 2

    # find the release and the three edges the sequencer sees after it
    falls = run_files.crossings(time, waves["pd"], half, rising=False)
    if not falls.size:
        raise run_files.RunError(f"{folder / TABLE}: PD never falls")
    release = falls[0]
    rises = run_files.crossings(time, waves["clk"], half)

    # Skip the first rising edge after the release: it only loads PD into the clock
    # gate's latch, and the sequencer's flops first see the edge after it.
    edges = rises[rises > release][1:EDGES + 1]
    if edges.size < EDGES:
        raise run_files.RunError(f"{folder / TABLE}: fewer than {EDGES + 1} clock edges after PD falls")
    check("t_release", release, figures["t_release"], TIME_MATCH)
    check("t_e1", edges[0], figures["t_e1"], TIME_MATCH)
    check("t_e3", edges[-1], figures["t_e3"], TIME_MATCH)

    # pick the bit that settles last
    last = {}
    for bit in BITS:
        crossed = np.concatenate([run_files.crossings(time, waves[bit], half, rising=rising)
                                  for rising in (True, False)])
        if crossed.size:
            last[bit] = crossed.max()
    if not last:
        raise run_files.RunError(f"{folder / TABLE}: no Q bit changes")
    bit = max(last, key=lambda name: (last[name], -BITS.index(name)))
    valid = max(edges[-1], last[bit])
    check("t_wake_ns", (valid - release) * 1e9, figures["t_wake_ns"], TIME_MATCH * 1e9)

    # read the rail at the first read's edge
    rail = np.interp(edges[-1], time, waves["xdut.vwlr"])
    check("v_first", rail, figures["v_first"], VOLTAGE_MATCH)
    return {
        "waves": waves,
        "figures": figures,
        "release": release,
        "edges": edges,
        "bit": bit,
        "valid": valid,
        "rail": rail,
        "conditions": run_files.read_conditions(folder),
    }


def draw(run, out, caption):
    waves = run["waves"]
    supply = run["figures"]["supply"]
    time = waves["time"] * 1e9
    edges = run["edges"] * 1e9
    release = run["release"] * 1e9
    valid = run["valid"] * 1e9
    bit = run["bit"]
    start = release - 5
    stop = valid + 8

    figure, (lanes, analog) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.4), dpi=110,
                                           gridspec_kw={"height_ratios": [3, 2]})

    # stack the logic signals as lanes
    rows = [("CLK", ["clk"]), ("PD", ["pd"]), ("HDR_N0", ["xdut.hdr_n0"]),
            ("HDR_N3..1", ["xdut.hdr_n3", "xdut.hdr_n2", "xdut.hdr_n1"]),
            ("READY", ["ready"]), (bit.upper(), [bit])]
    for row, (label, nodes) in enumerate(rows):
        base = len(rows) - 1 - row
        for node in nodes:
            lanes.plot(time, base + LANE * waves[node] / supply, color="tab:blue", linewidth=0.8)
    lanes.set_yticks(range(len(rows)))
    lanes.set_yticklabels([label for label, _ in reversed(rows)], fontsize=6.5)
    lanes.set_ylim(-0.2, len(rows))

    # draw VDDP and the rail in volts
    analog.plot(time, waves["xdut.vddp"], color="tab:green", linewidth=0.9, label="VDDP")
    analog.plot(time, waves["xdut.vwlr"], color="tab:red", linewidth=0.9, label="VWLR")
    analog.plot([edges[-1]], [run["rail"]], "o", color="tab:red", markersize=3)
    analog.annotate(f"{run['rail']:.3f} V at E3", (edges[-1], run["rail"]), xytext=(-52, -16),
                    textcoords="offset points", fontsize=6)
    analog.set_ylim(0, supply * 1.15)
    analog.set_ylabel("V", fontsize=7)
    analog.set_xlabel("time (ns)", fontsize=7)
    analog.legend(fontsize=6, loc="lower right", frameon=False)

    # mark the release, the edges and Q valid
    for axes in (lanes, analog):
        axes.set_xlim(start, stop)
        axes.tick_params(labelsize=6.5)
        axes.axvline(release, color="0.3", linestyle=":", linewidth=0.8)
        axes.axvline(valid, color="0.3", linestyle=":", linewidth=0.8)
        for edge in edges:
            axes.axvline(edge, color="0.6", linestyle="--", linewidth=0.6)
    for number, edge in enumerate(edges, start=1):
        lanes.text(edge, len(rows), f"E{number}", ha="center", va="bottom", fontsize=6.5)
    lanes.text(release + 0.5, len(rows) - 2 + 0.1, "PD low", fontsize=6)
    lanes.text(valid + 0.5, 0.1, "Q valid", fontsize=6)

    figures = run["figures"]
    lanes.set_title(f"Wake-up at {run['conditions']}: PD low to E3 {figures['t_first_edge_ns']:.1f} ns, "
                    f"to Q valid {figures['t_wake_ns']:.1f} ns", fontsize=8, pad=10)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1), h_pad=0.3)
    figure.savefig(out)
    plt.close(figure)
    print(f"wake: wrote {out}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff sim --out folder of the wake_trace bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        run = read_run(args.run, args.corner)
    except run_files.RunError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    figures = run["figures"]
    print(f"wake: release {run['release'] * 1e9:.3f} ns, E1..E3 at "
          + ", ".join(f"{edge * 1e9:.3f}" for edge in run["edges"]) + " ns")
    print(f"wake: {figures['t_first_edge_ns']:.3f} ns to E3, {figures['t_wake_ns']:.3f} ns to Q valid "
          f"({run['bit'].upper()} last), rail {run['rail']:.4f} V at E3")

    caption = (f"Drawn by doc/plots/wake.py from signoff sim doc/plots/plots.toml {BENCH} "
               f"--corner {args.corner}\nat commit {args.commit}")
    draw(run, args.out, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
