#!/usr/bin/env python3
"""Transfer at three inputs, as two whole-macro runs side by side."""

import sys
from pathlib import Path

import crossing
import harness
import macro_run

BENCHES = Path(__file__).resolve().parent
MARKER = "function run done"

# deck and the inputs it converts, in the order of the row's codes
RUNS = [("function_single", (0.16,)), ("function_restart", (0.40, 0.15))]


def records_of(folder, name, levels, vdd):
    path = folder / f"{name}.dat"
    try:
        records = crossing.conversions(crossing.read_table(path), vdd)
    except crossing.BenchError as error:
        raise crossing.BenchError(f"{path.name}: {error}") from None
    if len(records) != len(levels):
        raise crossing.BenchError(f"{path.name}: {len(records)} conversions, expected {len(levels)}")
    return records


def main():
    try:
        header, netlist, folder, vdd = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"function: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    started = []
    try:
        cells = harness.standard_cells()
        for name, _ in RUNS:
            text = macro_run.macro_deck(BENCHES / f"{name}.sp", header, netlist, cells, macro_run.LOGIC_IMAGE.name,
                                        MARKER, f"function: {name}")
            started.append((name, *macro_run.start(folder, name, text, [f"{name}.dat"])))
        for name, process, log in started:
            macro_run.finish(folder, name, process, log, MARKER)
        started = []
        records = [record for name, levels in RUNS for record in records_of(folder, name, levels, vdd)]
        found = crossing.figures(records)
    except (macro_run.RunError, crossing.BenchError, harness.BenchError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    finally:
        for _, process, log in started:
            macro_run.stop(process, log)

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
