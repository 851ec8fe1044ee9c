#!/usr/bin/env python3
"""Results table for the README from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    benches = {}
    worst = {}
    for spec in data.get("spec", []):
        benches[spec["name"]] = spec.get("figure", "").split(".")[0]
        worst[spec["name"]] = max if "max" in spec else min
        bound = []
        if "min" in spec:
            bound.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bound.append(f"at most {spec['max']:g}")
        if not bound:
            bound.append("enters a goal" if spec.get("statistic") == "sigma" else "recorded")
        if spec.get("stretch") and spec.get("statistic") != "sigma":
            bound.append("stretch")
        rows[spec["name"]] = ", ".join(bound)
    return rows, benches, worst


def read_values(path):
    values = defaultdict(dict)
    sources = defaultdict(set)
    units = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            values[record["row"]].setdefault(corner, []).append(float(record["value"]))
            sources[record["row"]].add(record["netlist"])
            units[record["row"]] = record["unit"]
    return values, sources, units


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--limits", type=Path, nargs="+", required=True, help="TOML files with [[spec]] rows")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the table")
    parser.add_argument("--drawn", nargs="*", default=[],
                        help="benches whose netlist holds the extracted slice, though signoff calls it schematic")
    parser.add_argument("--model", nargs="*", default=[],
                        help="benches whose figures come from the read-failure model")
    parser.add_argument("--source", nargs="*", default=[], metavar="BENCH=WORDS",
                        help="words that name the source of a bench's figures, for a command bench that simulates no netlist")
    args = parser.parse_args(argv)

    if not args.values.is_file():
        print(f"results_table: {args.values} is missing", file=sys.stderr)
        return 1
    bounds = {}
    benches = {}
    worst = {}
    for path in args.limits:
        rows, row_benches, row_worst = limits(path)
        bounds.update(rows)
        benches.update(row_benches)
        worst.update(row_worst)
    named = {}
    for item in args.source:
        bench, sep, words = item.partition("=")
        if not sep or not bench or not words:
            print(f"results_table: --source takes BENCH=WORDS, not {item!r}", file=sys.stderr)
            return 1
        named[bench] = words
    values, sources, units = read_values(args.values)
    if not values:
        print(f"results_table: {args.values} holds no figure", file=sys.stderr)
        return 1

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, limit in bounds.items():
        measured = values.get(name, {})
        # a row judged on every sample shows its worst sample
        pick = worst.get(name, min)
        cells = [f"{pick(measured[corner]):.4g}" if corner in measured else "" for corner in CORNERS]
        source = ", ".join(sorted(sources.get(name, []))) or "not measured"
        if measured and benches.get(name) in args.drawn:
            source = "extracted slice"
        if measured and benches.get(name) in args.model:
            source = "model, against a read of the extracted slice"
        if measured and benches.get(name) in named:
            source = named[benches[name]]
        print(f"| {name} | {limit} | {units.get(name, '')} | " + " | ".join(cells) + f" | {source} |")
    print()
    print(f"Figures from {args.run}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
