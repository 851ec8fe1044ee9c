"""Read butterfly plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_files  # noqa: E402

FIGURES = ("snm_mv",)
WORD_LINE = ("vwl_mv",)
MATCH_MV = 0.01


def read_case(out, bench, corner):
    """Both halves, the Q-high square and the printed figures of one run."""
    folder = run_files.run_folder(out, bench, corner)
    print(f"butterfly: reading {folder}")
    q_forced, qb_free, qb_forced, q_free, vdd = run_files.read_butterfly(folder)
    corner_q, corner_qb, side = run_files.q_high_square(q_forced, qb_free, qb_forced, q_free)

    # check the drawn square against the run's own figure
    snm_mv = run_files.read_figures(folder / "post.log", FIGURES)["snm_mv"]
    if abs(snm_mv - side * 1e3) > MATCH_MV:
        raise run_files.RunError(f"{folder}: square of {side * 1e3:.3f} mV, but the run printed {snm_mv:.3f} mV")
    return {
        "right": (q_forced, qb_free),
        "left": (q_free, qb_forced),
        "square": (corner_q, corner_qb, side),
        "snm_mv": snm_mv,
        "wl_mv": run_files.read_figures(folder / "run.log", WORD_LINE)["vwl_mv"],
        "vdd": vdd,
        "conditions": run_files.read_conditions(folder),
    }


def draw(cases, out, caption):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for (label, case), colour in zip(cases, ("tab:blue", "tab:orange")):
        corner_q, corner_qb, side = case["square"]
        name = f"{label} ({case['wl_mv'] / 1e3:.3f} V)\nSNM {case['snm_mv']:.0f} mV"
        axes.plot(*case["right"], color=colour, linewidth=1.2, label=name)
        axes.plot(*case["left"], color=colour, linewidth=1.2)
        axes.add_patch(Rectangle((corner_q, corner_qb), side, side, fill=False, edgecolor=colour,
                                 linestyle="--", linewidth=0.9))

    # frame the plane of both storage nodes
    vdd = max(case["vdd"] for _, case in cases)
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)", fontsize=8)
    axes.set_ylabel("QB (V)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(linewidth=0.3)
    axes.plot([], [], color="0.4", linestyle="--", linewidth=0.9, label="largest square,\nQ-high lobe")
    axes.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.03, 0.5), title="word line",
                title_fontsize=6.5, frameon=False)
    axes.set_title(f"Read butterfly at {cases[0][1]['conditions']}, no mismatch", fontsize=9)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    print(f"butterfly: wrote {out}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rail", required=True, help="signoff sim --out folder of the snm bench")
    parser.add_argument("--vdd", required=True, help="signoff sim --out folder of the snm_vdd bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        cases = [("on the rail", read_case(args.rail, "snm", args.corner)),
                 ("on VDD", read_case(args.vdd, "snm_vdd", args.corner))]
    except run_files.RunError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for label, case in cases:
        print(f"butterfly: word line {label}, SNM {case['snm_mv']:.2f} mV")

    caption = (f"Drawn by doc/plots/butterfly.py from signoff sim doc/plots/plots.toml snm and snm_vdd "
               f"--corner {args.corner} --samples 0\nat commit {args.commit}")
    draw(cases, args.out, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
