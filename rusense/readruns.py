"""One summary of the read runs that make read starts side by side.

    python3 -m rusense.readruns RUN_FOLDER CORNER BENCH...
"""

import argparse
import statistics
import sys
from pathlib import Path

from rusense.ngspice import NgspiceError, parse_values

FIGURES = ["errors", "access_ns", "bl_diff_mv", "energy_pj"]


class ReadRunError(RuntimeError):
    pass


def run_figures(run_folder, corner, bench):
    log_path = Path(run_folder) / "spec" / bench / corner / "run.log"
    if not log_path.is_file():
        raise ReadRunError(f"{bench} at {corner}: no log at {log_path}")
    try:
        return parse_values(log_path.read_text(), FIGURES, source=str(log_path))
    except NgspiceError as error:
        raise ReadRunError(str(error)) from error


def combine(runs):
    """Figures of the whole pattern from runs that each read the same number of words."""
    if not runs:
        raise ReadRunError("no read runs to combine")
    figures = list(runs.values())
    return {
        "errors": sum(run["errors"] for run in figures),
        "access_ns": max(run["access_ns"] for run in figures),
        "bl_diff_mv": min(run["bl_diff_mv"] for run in figures),
        "energy_pj": statistics.mean(run["energy_pj"] for run in figures),
    }


def table(runs, whole):
    lines = ["| Run | Errors, bits | Access, ns | Least bitline differential, mV | Energy, pJ |",
             "|---|---|---|---|---|"]
    for name, figures in list(runs.items()) + [("all runs", whole)]:
        lines.append(f"| {name} | {figures['errors']:g} | {figures['access_ns']:.3f} | "
                     f"{figures['bl_diff_mv']:.1f} | {figures['energy_pj']:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary of the read runs of make read.")
    parser.add_argument("run_folder")
    parser.add_argument("corner")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    runs = {}
    failures = []
    for bench in args.benches:
        try:
            runs[bench] = run_figures(args.run_folder, args.corner, bench)
        except ReadRunError as error:
            failures.append(str(error))
    if runs:
        whole = combine(runs)
        print(f"read at {args.corner}, {len(runs)} of {len(args.benches)} runs ({args.run_folder})")
        print("\n".join(table(runs, whole)))
    for failure in failures:
        print(f"readruns: {failure}", file=sys.stderr)
    if failures:
        return 1
    if whole["errors"] > 0:
        print(f"readruns: {whole['errors']:g} bits read wrong at {args.corner}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
