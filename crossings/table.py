#!/usr/bin/env python3
"""Table of the crossing runs from the output that signoff sim printed."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumiko.simlog import EXIT, GOOD_STATUS, ROW, Garbled, figure_items, missed_rows  # noqa: E402

# figures that the benches print for a row carry their unit or "errors" in the name
FIGURE_NAME = re.compile(r"^\w+_(mv|v|ps|ns|ua|ma|mw|pct)$|^\w*errors$")
ROW_VALUE = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(\s]+))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")


def parse_log(path):
    """One run's log, named BENCH-CROSSING.log, as a dict."""
    bench, _, crossing = path.stem.partition("-")
    if not bench or not crossing:
        raise Garbled(f"{path.name}: the name is not BENCH-CROSSING.log")
    run = {"bench": bench, "crossing": crossing, "figures": [], "rows": [], "failures": [], "status": None}
    prefix = f"{bench} {crossing}"
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.rstrip()
        if not line or line.startswith("Not a sign-off."):
            continue
        exit_match = EXIT.match(line)
        row_match = ROW.match(line)
        if exit_match:
            run["status"] = int(exit_match.group(1))
        elif row_match:
            value_match = ROW_VALUE.match(row_match["rest"])
            if value_match:
                row = value_match.groupdict()
            else:
                row = {"value": row_match["rest"], "unit": None, "limit": "", "where": ""}
            row.update(name=row_match["name"], status=row_match["status"])
            run["rows"].append(row)
        elif line.startswith(prefix) and ": " in line:
            head, _, body = line.partition(": ")
            condition = " ".join(word for word in head[len(prefix):].split() if word != "mismatch")
            figures = figure_items(body)
            if figures is None:
                run["failures"].append(f"{condition} {body}".strip())
            else:
                run["figures"] += [(condition, *figure) for figure in figures]
        elif line.startswith("SIGNOFF ERROR"):
            run["failures"].append(line)
        else:
            raise Garbled(f"{path.name}:{number}: unexpected line: {line}")
    if run["status"] is None:
        raise Garbled(f"{path.name}: no exit status, so the run did not finish")
    if not run["figures"] and not run["failures"]:
        raise Garbled(f"{path.name}: no figures and no failure")
    return run


def common_name(names):
    prefix = os.path.commonprefix(names).rstrip("_")
    return prefix if len(names) > 1 and prefix else ", ".join(names)


def row_groups(rows):
    """Rows that printed the same value, limit and place, merged under their common name."""
    groups = {}
    for row in rows:
        key = (row["status"], row["value"], row["unit"], row["limit"], row["where"])
        groups.setdefault(key, []).append(row["name"])
    return [(common_name(names), *key) for key, names in groups.items()]


def figure_text(least, greatest, sigma):
    if greatest is None:
        return least
    if sigma is None:
        return f"{least} .. {greatest}"
    return f"{least} .. {greatest} (sigma {sigma})"


def table_lines(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Crossing", "     - Figure or row", "     - Value", "     - Status"]

    def add(*cells):
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])

    for run in runs:
        for condition, name, least, greatest, sigma in run["figures"]:
            if FIGURE_NAME.match(name):
                label = f"{name} ({condition})" if condition else name
                add(run["bench"], run["crossing"], label, figure_text(least, greatest, sigma), "printed")
        for name, status, value, unit, limit, where in row_groups(run["rows"]):
            shown = " ".join(part for part in (value, unit) if part)
            if limit:
                shown += f", {limit}"
            if where:
                shown += f", {where}"
            add(run["bench"], run["crossing"], name, shown, status)
        for failure in run["failures"]:
            add(run["bench"], run["crossing"], "run", failure.replace("*", r"\*"), "failed")
        if run["status"] and not run["failures"] and all(r["status"].startswith(GOOD_STATUS) for r in run["rows"]):
            add(run["bench"], run["crossing"], "run", f"signoff sim exit status {run['status']}", "failed")
    return lines


def faults(run):
    missed = missed_rows(run)
    return run["failures"] + [f"row {name} {run['crossing']}" for name in missed] + \
        ([f"exit status {run['status']}"] if run["status"] else [])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", type=Path, help="BENCH-CROSSING.log files")
    parser.add_argument("--commit", required=True, help="commit of the runs, as the table's caption")
    parser.add_argument("--out", type=Path, required=True, help="reStructuredText table to write")
    args = parser.parse_args()

    runs = []
    for path in args.logs:
        print(f"reading {path}")
        try:
            runs.append(parse_log(path))
        except (Garbled, OSError) as error:
            print(f"table: {error}", file=sys.stderr)
            return 1
    runs.sort(key=lambda run: (run["bench"], run["crossing"]))

    args.out.parent.mkdir(parents=True, exist_ok=True)
    caption = f"Figures from commit {args.commit}."
    args.out.write_text("\n".join(table_lines(runs)) + "\n\n" + caption + "\n")
    print(f"wrote {args.out}")

    bad = [(run, faults(run)) for run in runs if faults(run)]
    for run, found in bad:
        print(f"{run['bench']} at {run['crossing']}: " + "; ".join(found))
    print(f"{len(runs)} runs, {len(bad)} with a failure or a missed row")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
