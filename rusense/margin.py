"""Strobe codes that read right in each margin run, and the first that fails.

    python3 -m rusense.margin RUN_FOLDER --codes 0..7 [--offsets OFFSET_RUN_FOLDER]
"""

import argparse
import sys
from pathlib import Path

from rusense.ngspice import NgspiceError, parse_values
from rusense.readdeck import parse_codes

class MarginError(RuntimeError):
    pass


def code_figures(log, codes, source):
    """Errors and least bitline differential at se, by code, from one run's log."""
    names = [f"errors_code{code}" for code in codes] + [f"bl_diff_code{code}_mv" for code in codes]
    try:
        values = parse_values(log, names, source=source)
    except NgspiceError as error:
        raise MarginError(str(error)) from error
    return {code: (values[f"errors_code{code}"], values[f"bl_diff_code{code}_mv"]) for code in codes}


def readout(errors):
    """Codes that pass, highest first, and the first code to fail as the code is lowered."""
    passing = sorted((code for code, count in errors.items() if count == 0), reverse=True)
    failing = [code for code, count in errors.items() if count > 0]
    return passing, max(failing) if failing else None


def runs(run_folder, codes):
    """Figures by code of every run of the margin bench, by run name (corner or corner_sample_N)."""
    folder = Path(run_folder) / "spec" / "margin"
    found = {}
    for path in sorted(folder.glob("*")):
        if not path.is_dir():
            continue
        log_path = path / "run.log"
        if not log_path.is_file():
            raise MarginError(f"no log in {path}")
        found[path.name] = code_figures(log_path.read_text(), codes, str(log_path))
    if not found:
        raise MarginError(f"no margin runs in {folder}")
    return found


def sample_offset(offset_folder, name):
    """offset_mv of the offset bench's run of the same corner and sample number."""
    log_path = Path(offset_folder) / "spec" / "offset" / name / "run.log"
    if not log_path.is_file():
        raise MarginError(f"no offset run {name} in {offset_folder}")
    try:
        return parse_values(log_path.read_text(), ["offset_mv"], source=str(log_path))["offset_mv"]
    except NgspiceError as error:
        raise MarginError(str(error)) from error


def report(found, offsets=None):
    codes = sorted(next(iter(found.values())), reverse=True)
    header = "| Run | Codes that pass | First failing code | Errors by code | Least differential at se by code, mV |"
    rule = "|---|---|---|---|---|"
    if offsets is not None:
        header += " Offset, mV |"
        rule += "---|"
    lines = [f"codes {' '.join(str(code) for code in codes)}", header, rule]
    for name, figures in found.items():
        passing, first = readout({code: figures[code][0] for code in codes})
        line = (f"| {name} | {' '.join(str(code) for code in passing) or 'none'} | "
                f"{'none' if first is None else first} | "
                f"{' '.join(f'{figures[code][0]:g}' for code in codes)} | "
                f"{' '.join(f'{figures[code][1]:.1f}' for code in codes)} |")
        if offsets is not None:
            line += f" {offsets[name]:.2f} |"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe codes that pass in each margin run.")
    parser.add_argument("run_folder")
    parser.add_argument("--codes", default="0..7")
    parser.add_argument("--offsets", help="signoff sim folder of the offset bench at the same samples")
    args = parser.parse_args(argv)
    try:
        codes = parse_codes(args.codes)
        found = runs(args.run_folder, codes)
        offsets = None
        if args.offsets:
            offsets = {name: sample_offset(args.offsets, name) for name in found}
    except (MarginError, ValueError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found, offsets)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
