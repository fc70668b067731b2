"""Mean and sigma of the offset over the mismatch samples of a signoff run.

    python3 -m rusense.offsets RUN_FOLDER [CORNER]
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

from rusense.ngspice import NgspiceError, parse_values

SAMPLE_FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<index>\d+)$")


class OffsetError(RuntimeError):
    pass


def sample_offsets(run_folder, corner="tt_1v80_25"):
    """offset_mv of every sample at the corner, by sample number."""
    folder = Path(run_folder) / "spec" / "offset"
    offsets = {}
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE_FOLDER.match(path.name)
        if not match or match.group("corner") != corner:
            continue
        log_path = path / "run.log"
        if not log_path.is_file():
            raise OffsetError(f"no log in {path}")
        try:
            values = parse_values(log_path.read_text(), ["offset_mv"], source=str(log_path))
        except NgspiceError as error:
            raise OffsetError(str(error)) from error
        offsets[int(match.group("index"))] = values["offset_mv"]
    if len(offsets) < 2:
        raise OffsetError(f"{folder}: {len(offsets)} samples at {corner}, need at least 2; run make mc first")
    return offsets


def summary(offsets):
    values = list(offsets.values())
    return {
        "samples": len(values),
        "mean_mv": statistics.mean(values),
        "sigma_mv": statistics.stdev(values),
        "least_mv": min(values),
        "greatest_mv": max(values),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("corner", nargs="?", default="tt_1v80_25")
    args = parser.parse_args(argv)
    try:
        figures = summary(sample_offsets(args.run_folder, args.corner))
    except OffsetError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    print(f"offset over {figures['samples']} samples at {args.corner}: mean {figures['mean_mv']:.2f} mV, "
          f"sigma {figures['sigma_mv']:.2f} mV, from {figures['least_mv']:.2f} to {figures['greatest_mv']:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
