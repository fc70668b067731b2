"""The strobe bench's code and step figures for each mismatch sample of a signoff run.

    python3 -m rusense.strobeseeds RUN_FOLDER CORNER
"""

import argparse
import re
import sys
from pathlib import Path

from rusense.ngspice import NgspiceError, parse_values

SAMPLE_FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)$")

# figure printed by the strobe bench, and its column heading
COLUMNS = {
    "dv_code1_commit_mv": "code 1 at commit, mV",
    "margin_step_min_mv": "least step a code, mV",
    "margin_step_max_mv": "largest step a code, mV",
    "step_min_ps": "least strobe step, ps",
    "step_max_ps": "largest strobe step, ps",
}


class StrobeSeedsError(RuntimeError):
    pass


def read_run(log_path):
    if not log_path.is_file():
        raise StrobeSeedsError(f"no log in {log_path.parent}")
    try:
        return parse_values(log_path.read_text(), list(COLUMNS), source=str(log_path))
    except NgspiceError as error:
        raise StrobeSeedsError(str(error)) from error


def sample_figures(run_folder, corner):
    """The figures of every mismatch sample at the corner, by ngspice seed."""
    folder = Path(run_folder) / "spec" / "strobe"
    runs = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group("corner") == corner:
            runs[int(match.group("seed"))] = path / "run.log"
    samples = {seed: read_run(log_path) for seed, log_path in sorted(runs.items())}
    if len(samples) < 2:
        raise StrobeSeedsError(f"{folder}: {len(samples)} samples at {corner}, need at least 2")
    return samples


def nominal_figures(run_folder, corner):
    """The run without mismatch, or None when the run folder has none."""
    log_path = Path(run_folder) / "spec" / "strobe" / corner / "run.log"
    return read_run(log_path) if log_path.parent.is_dir() else None


def summary(samples):
    least_seed = min(samples, key=lambda seed: samples[seed]["margin_step_min_mv"])
    largest_seed = max(samples, key=lambda seed: samples[seed]["margin_step_max_mv"])
    code1 = [figures["dv_code1_commit_mv"] for figures in samples.values()]
    return {
        "samples": len(samples),
        "least_step_mv": samples[least_seed]["margin_step_min_mv"],
        "least_step_seed": least_seed,
        "largest_step_mv": samples[largest_seed]["margin_step_max_mv"],
        "largest_step_seed": largest_seed,
        "code1_least_mv": min(code1),
        "code1_largest_mv": max(code1),
        "strobe_step_least_ps": min(figures["step_min_ps"] for figures in samples.values()),
        "strobe_step_largest_ps": max(figures["step_max_ps"] for figures in samples.values()),
    }


def table(samples, nominal=None):
    lines = ["| seed | " + " | ".join(COLUMNS.values()) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    rows = [(str(seed), samples[seed]) for seed in sorted(samples)]
    if nominal is not None:
        rows.append(("none", nominal))
    for label, figures in rows:
        lines.append(f"| {label} | " + " | ".join(f"{figures[name]:.2f}" for name in COLUMNS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        samples = sample_figures(args.run_folder, args.corner)
        nominal = nominal_figures(args.run_folder, args.corner)
    except StrobeSeedsError as error:
        print(f"strobeseeds: {error}", file=sys.stderr)
        return 1
    figures = summary(samples)
    print(f"strobe bench at {args.corner}, {figures['samples']} mismatch samples")
    print(table(samples, nominal))
    print(f"least step a code over the samples: {figures['least_step_mv']:.2f} mV (seed {figures['least_step_seed']}), "
          f"largest {figures['largest_step_mv']:.2f} mV (seed {figures['largest_step_seed']})")
    print(f"code 1 at the commit point from {figures['code1_least_mv']:.2f} to {figures['code1_largest_mv']:.2f} mV, "
          f"strobe steps from {figures['strobe_step_least_ps']:.1f} to {figures['strobe_step_largest_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
