#!/usr/bin/env python3
"""Sequencer Icarus benches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = {"seq_tb": "failures", "seq_reset": "unknown_outputs"}
DESIGNS = {"rtl": "rtl/kumiko_seq.sv", "gate": "build/rtl/kumiko_seq.v"}

# The kit models carry specify paths that Icarus skips with this note; their
# delays are all zero, so nothing is lost.
KNOWN_SORRY = "ifnone with an edge-sensitive path is not supported"


class BenchError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"kit model not found: {path}")
    return [str(path) for path in models]


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def compile_bench(bench, design, source, folder):
    program = folder / f"{bench}_{design}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(program),
               f"tb/{bench}.sv", source, *kit_models()]
    result = run(command, folder / f"{bench}_{design}.compile.log")

    # any error, or a shortcut other than the known one, stops the bench
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"\berror\b|\bsorry\b", line, re.IGNORECASE) and KNOWN_SORRY not in line]
    if result.returncode != 0 or problems or not program.is_file():
        for line in problems[:20]:
            print(f"  {line}")
        raise BenchError(f"iverilog failed on {bench} with {source} (exit {result.returncode})")
    return program


def simulate(bench, design, program, folder):
    figure = FIGURES[bench]
    result = run(["vvp", "-n", str(program)], folder / f"{bench}_{design}.log")
    values = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"{figure} = (\d+)", line.strip())
        if match:
            values.append(int(match.group(1)))
        elif line.strip():
            print(f"  {line}")
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with exit {result.returncode} on {bench} ({design})")
    if len(values) != 1:
        raise BenchError(f"{bench} ({design}) printed {len(values)} '{figure}' lines, expected one")
    return values[0]


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("bench", choices=sorted(FIGURES))
    arguments.add_argument("--design", choices=["rtl", "gate", "both"], default="both")
    arguments.add_argument("--source", help="one design file in place of the project's")
    options = arguments.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/tb/{options.bench}")
    folder.mkdir(parents=True, exist_ok=True)
    if options.source:
        designs = {"source": options.source}
    elif options.design == "both":
        designs = DESIGNS
    else:
        designs = {options.design: DESIGNS[options.design]}

    total = 0
    try:
        for design, source in designs.items():
            if not Path(source).is_file():
                raise BenchError(f"design not found: {source}")
            print(f"seq_sim: {options.bench} on {source}", flush=True)
            program = compile_bench(options.bench, design, source, folder)
            value = simulate(options.bench, design, program, folder)
            print(f"seq_sim: {options.bench} on {design}: {FIGURES[options.bench]} {value}", flush=True)
            total += value
    except BenchError as error:
        print(f"seq_sim: error: {error}", file=sys.stderr)
        return 1

    print(f"{FIGURES[options.bench]} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
