import math
import re
import subprocess
from pathlib import Path

NGSPICE = "ngspice"
TIMEOUT_S = 600

# The kit's models are read in HSPICE compatibility mode, as signoff reads them.
STARTUP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice keeps going after many of these, so the log is searched for them.
FAILURE_MARKERS = (
    "error",
    "fatal",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "aborted",
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class NgspiceError(RuntimeError):
    pass


def run(deck, folder, name, ngspice=NGSPICE, timeout=TIMEOUT_S, figures=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(STARTUP)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    try:
        result = subprocess.run(
            [ngspice, "-b", deck_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise NgspiceError(f"cannot start {ngspice}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"{deck_path} ran past {timeout} s") from error

    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    check_log(log, log_path, figures)
    return log


def check_log(log, source="ngspice output", figures=()):
    """figures names printed figures whose own name holds a marker (the read
    bench's errors); their "name = number" lines are let through."""
    for line in log.splitlines():
        lowered = line.lower()
        match = VALUE_LINE.match(line)
        if match and match.group(1) in figures:
            continue
        # A .meas that names "error" in its own label would trip this, so none may.
        for marker in FAILURE_MARKERS:
            if marker in lowered and not lowered.startswith("warning"):
                raise NgspiceError(f"{source}: {line.strip()}")


def parse_values(log, names, source="ngspice output"):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        text = match.group(2)
        try:
            value = float(text)
        except ValueError as error:
            raise NgspiceError(f"{source}: {match.group(1)} reads '{text}', not a number") from error
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: {match.group(1)} is {text}")
        found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"{source}: no value printed for {', '.join(missing)}")
    return found
