import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rusense import fit, ngspice, readdeck, size

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

# The transistor read has the light array, which holds this row in every
# column, so that all 16 amplifiers read written data.
READ_ROWS = [readdeck.LIGHT_ROW]
CODE = readdeck.DEFAULT_CODE
TIMING_CODES = (1, 7)
VVP_TIMEOUT_S = 120
# The whole-path read takes up to about 20 minutes; the bench's own limit is 60.
READ_TIMEOUT_S = 50 * 60

# The read has no mismatch and a transient run has no noise, so the model
# runs with neither.
# No bitline parts by a volt before the amplifier commits.
BITLINE_SWING_MV = 1000.0

QUIET = {"offset_mean_mv": 0.0, "offset_sigma_mv": 0.0, "noise_mv": 0.0}

PARAMETERS = (
    "t_se0_ps", "step_ps", "delta_ps", "t_wl0_ps", "slew_mv_ps", "window_ps", "kick_ps", "kept_share",
    "tau_l_ps", "t0_ps", "swing_mv", "t_out_ps",
    "offset_mean_mv", "offset_sigma_mv", "noise_mv", "cycle_ps",
)

LATCH_LINE = re.compile(r"^(latch|out|input)_r(\d+)_c(\d+)_(ps|mv)\s*=\s*(\S+)")


class ModelBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    flat: bool
    folder: Path

    def deck(self, template):
        return fill(template, self.header, self.netlist, self.flat)

    def run(self, deck, name, timeout=ngspice.TIMEOUT_S, figures=()):
        return ngspice.run(deck, self.folder, name, timeout=timeout, figures=figures)


# SET-UP
def environment(env):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise ModelBenchError(f"not set: {', '.join(missing)}; run the bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise ModelBenchError(f"{name} names {env[name]}, which is not a file")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError as error:
        raise ModelBenchError(f"SIGNOFF_VDD reads '{env['SIGNOFF_VDD']}', not a number") from error
    return {
        "folder": Path(env["SIGNOFF_DIR"]),
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "vdd": vdd,
        "corner": env["SIGNOFF_CORNER"],
    }


def flat_slice(netlist_text):
    """True when rs_slice is the flat extracted netlist, whose inner nets read xsa0_pair_bl."""
    return re.search(r"^\s*\.subckt\s+rs_slice\b", netlist_text, re.M | re.I) is not None and \
        re.search(r"\bxsa0_pair_bl\b", netlist_text) is not None


def fill(template, header, netlist, flat):
    """A bench template with the run's header, cells and root put in.

    Inner nets of the slice are written as in the schematic and renamed when
    the slice is the extracted one.
    """
    text = template.replace("$SIGNOFF_HEADER", str(header))
    text = text.replace("$SIGNOFF_NETLIST", str(netlist)).replace("$ROOT", str(ROOT))
    if flat:
        text = re.sub(r"\bxslice\.(xsa\d+)\.(pair_\w+)", r"xslice.\1_\2", text)
    return text


def read_deck(header, netlist, rows=READ_ROWS):
    """The read bench's deck for the rows with the light array, with the run's
    header and cells in place of the schematic slice."""
    text = readdeck.deck(rows, f"rusense model read: rows {', '.join(map(str, rows))} at code {CODE}, light array",
                         light=True)
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*rs_slice\.spice", line)]
    lines = [lines[0], f".include {header}", f".include {netlist}"] + kept
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


# BLOCK RUNS
def timing_parameters(values, low=1, high=CODE):
    """t_se0, T, delta and t_wl0 from se and the data wordline at two codes.

    Code 0 holds the data wordline low in a read, so both lines are taken at
    codes low and high and extrapolated to code 0. Code high is the read's
    code, where both come out exactly.
    """
    se_low, se_high = values[f"se_code{low}_ps"], values[f"se_code{high}_ps"]
    wl_low, wl_high = values[f"wl_code{low}_ps"], values[f"wl_code{high}_ps"]
    step = (se_high - se_low) / (high - low)
    wl_step = (wl_high - wl_low) / (high - low)
    if step <= 0:
        raise ModelBenchError(f"timing run: se at code {high} ({se_high:.1f} ps) is not after code {low} ({se_low:.1f} ps)")
    if wl_step <= 0:
        raise ModelBenchError(f"timing run: the wordline at code {high} ({wl_high:.1f} ps) is not after "
                              f"code {low} ({wl_low:.1f} ps)")
    if values["window_ps"] <= 0:
        raise ModelBenchError(f"timing run: integration window {values['window_ps']:.1f} ps is not positive")
    return {
        "t_se0_ps": se_low - low * step,
        "step_ps": step,
        "delta_ps": step - wl_step,
        "t_wl0_ps": wl_low - low * wl_step,
        "window_ps": values["window_ps"],
    }


def developing_ps(timing, code):
    """se plus the window less the data wordline at the code, from the lines."""
    se_ps = timing["t_se0_ps"] + code * timing["step_ps"]
    wl_ps = timing["t_wl0_ps"] + code * (timing["step_ps"] - timing["delta_ps"])
    return se_ps + timing["window_ps"] - wl_ps


def commit_parameters(timing, slew_mv_ps, differentials, low=1, high=CODE):
    """kick_ps and kept_share, so that kept_share s (t_se + t_w - t_wl - kick_ps)
    gives the timing run's commit-point differentials at codes low and high.

    Two codes fix the two parameters exactly. The differential must grow with
    the code and be positive at code high, or the fit means nothing. Code low
    may read below zero, where the data wordline comes too late for it, and
    the model then holds 0 there.
    """
    names = [f"dv_commit_code{code}_mv" for code in (low, high)]
    missing = [name for name in names if name not in differentials]
    if missing:
        raise ModelBenchError(f"timing run: no {', '.join(missing)}")
    for name in names:
        value = differentials[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelBenchError(f"timing run: {name} reads '{value}', not a number")
    dv_low, dv_high = (differentials[name] for name in names)
    if not slew_mv_ps > 0:
        raise ModelBenchError(f"bitline run: slew {slew_mv_ps:g} mV/ps is not positive")
    for code, value in ((low, dv_low), (high, dv_high)):
        if abs(value) >= BITLINE_SWING_MV:
            raise ModelBenchError(f"timing run: commit-point differential at code {code} ({value:.1f} mV) lies "
                                  f"outside a bitline's swing")
    if dv_high <= 0:
        raise ModelBenchError(f"timing run: commit-point differential at code {high} ({dv_high:.1f} mV) is not positive")
    if dv_high <= dv_low:
        raise ModelBenchError(f"timing run: commit-point differential at code {high} ({dv_high:.1f} mV) is not "
                              f"above code {low} ({dv_low:.1f} mV)")

    span_ps = developing_ps(timing, high) - developing_ps(timing, low)
    if span_ps <= 0:
        raise ModelBenchError(f"timing run: delta of {timing['delta_ps']:.1f} ps leaves no more time to develop "
                              f"at code {high} than at code {low}")
    rate_mv_ps = (dv_high - dv_low) / span_ps
    return {"kick_ps": developing_ps(timing, low) - dv_low / rate_mv_ps, "kept_share": rate_mv_ps / slew_mv_ps}


def timing_run(setup):
    """The timing parameters, and the differentials of column 0 at se and at the
    commit point in both reads. The commit-point ones set kick_ps and
    kept_share and are printed beside the model's commit_dv_mv."""
    template = (BENCHES / "model_timing.sp").read_text()
    log = setup.run(setup.deck(template), "timing")
    names = [f"{line}_code{code}_ps" for line in ("se", "wl") for code in TIMING_CODES] + ["window_ps"]
    differentials = [f"dv_{point}_code{code}_mv" for point in ("se", "commit") for code in TIMING_CODES]
    values = ngspice.parse_values(log, names + differentials, "timing run")
    return timing_parameters(values, *TIMING_CODES), {name: values[name] for name in differentials}


def latch_points(log, runs, columns=4):
    """(input_mv, latch_ps, out_ps) for every run and column, from the latch run's log."""
    found = {}
    for line in log.splitlines():
        match = LATCH_LINE.match(line.strip())
        if not match:
            continue
        kind, run, column, _, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ModelBenchError(f"latch run: {line.strip()} is not a number") from error
        if not np.isfinite(value):
            raise ModelBenchError(f"latch run: {line.strip()} is not finite")
        found[(kind, int(run), int(column))] = value
    points = {}
    for run in range(runs):
        for column in range(columns):
            keys = [(kind, run, column) for kind in ("input", "latch", "out")]
            missing = [key for key in keys if key not in found]
            if missing:
                raise ModelBenchError(f"latch run: no {missing[0][0]} figure for run {run}, column {column}")
            points[(run, column)] = tuple(found[key] for key in keys)
    return points


def slowest_by_size(points, sizes):
    """For each input size, (input_mv, latch_ps, out_ps): the mean size of the
    differential at the commit point over its columns, and the delays of the
    column whose latch plus output delay is the longest, as the slowest bit sets
    the access time.

    Run r and run r + sizes hold the same size with opposite signs. A column's
    own offset moves its commit-point differential by a few mV, which would
    scatter the smallest sizes, so the size is taken over all of them.
    """
    chosen = []
    for index in range(sizes):
        group = [point for (run, _), point in points.items() if run % sizes == index]
        if not group:
            raise ModelBenchError(f"latch run: no point for input size {index}")
        slowest = group[0]
        for point in group[1:]:
            if point[1] + point[2] > slowest[1] + slowest[2]:
                slowest = point
        size_mv = float(np.mean([abs(point[0]) for point in group]))
        if size_mv == 0:
            raise ModelBenchError("latch run: a differential of zero at the commit point")
        chosen.append((size_mv, slowest[1], slowest[2]))
    return sorted(chosen)


def latch_parameters(points, sizes, swing_mv):
    """tau_l and t0 fitted to the amplifier's delay, and t_out at the largest input.

    The output latch's delay grows at small inputs, where out and outb fall
    together for a while, so it is taken where the amplifier's edge is clean.
    """
    chosen = slowest_by_size(points, sizes)
    sizes_mv = [point[0] for point in chosen]
    try:
        tau_l, t0, spread = fit.fit_latch(np.array(sizes_mv) / 1000, [point[1] for point in chosen], swing_mv / 1000)
    except fit.FitError as error:
        raise ModelBenchError(f"latch run: {error}") from error
    t_out = chosen[-1][2]
    if t_out <= 0:
        raise ModelBenchError(f"latch run: output delay {t_out:.1f} ps is not positive")
    return {"tau_l_ps": tau_l, "t0_ps": t0, "t_out_ps": t_out, "latch_residual": spread}


def latch_run(setup):
    """The latch run's points and its number of input sizes."""
    template = (BENCHES / "model_latch.sp").read_text()
    sizes = re.search(r"^compose sizes values (.+)$", template, re.M)
    if not sizes:
        raise ModelBenchError("benches/model_latch.sp has no 'compose sizes' line")
    count = len(sizes.group(1).split())
    log = setup.run(setup.deck(template), "latch")
    return latch_points(log, 2 * count), count


def bitline_run(setup):
    """Bitline slew s in mV/ps, between the levels that make size uses."""
    template = (BENCHES / "model_bitline.sp").read_text()
    log = setup.run(setup.deck(template), "bitline")
    values = ngspice.parse_values(log, ["slew_from", "slew_to"], "bitline run")
    return size.bitline_slew(values["slew_from"], values["slew_to"]) * 1e-9


def transistor_read(setup):
    log = setup.run(read_deck(setup.header, setup.netlist), "read", READ_TIMEOUT_S, figures=("errors",))
    values = ngspice.parse_values(log, ["errors", "access_ns"], "transistor read")
    if values["errors"] != 0:
        raise ModelBenchError(f"transistor read: {values['errors']:g} bits read wrong")
    return values["access_ns"]


# MODEL
def stimulus(folder, rows=READ_ROWS):
    """Cycles and preset files for the model's testbench, from the read bench's pattern."""
    cycles = readdeck.pattern(rows)
    cycles_path = folder / "cycles.txt"
    preset_path = folder / "preset.txt"
    cycles_path.write_text("".join(
        f"{int(cycle.write)} {cycle.row} {cycle.word:04x} {int(cycle.checked)}\n" for cycle in cycles))
    contents = readdeck.preset()
    preset_path.write_text("".join(f"{contents[row]:04x}\n" for row in range(readdeck.WORDS)))
    return cycles_path, preset_path


def model_read(parameters, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_read.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), str(MODEL / "rs_model.sv"), str(MODEL / "tb_read.sv")]
    cycles_path, preset_path = stimulus(folder)
    run_command = ["vvp", "-n", str(binary), f"+cycles={cycles_path}", f"+preset={preset_path}",
                   f"+period_ps={readdeck.PERIOD_NS * 1000:g}", f"+high_ps={readdeck.HIGH_NS * 1000:g}",
                   f"+start_ps={readdeck.START_NS * 1000:g}", f"+code={CODE}"]
    run_command += [f"+{name}={parameters[name]:.6g}" for name in PARAMETERS]
    log = []
    for command in (compile_command, run_command):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=VVP_TIMEOUT_S)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise ModelBenchError(f"model: {command[0]} failed: {error}") from error
        log.append(result.stdout + result.stderr)
        (folder / "model.log").write_text("\n".join(log))
        if result.returncode != 0:
            raise ModelBenchError(f"model: {command[0]} exited with {result.returncode}, see {folder / 'model.log'}")
    return model_figures(log[-1])


def model_figures(output):
    """Access time of the slowest bit, ps, and the commit-point differentials, mV,
    at the read's code and at code 1."""
    names = ["access_ps", "commit_dv_mv", "commit_dv_code1_mv", "errors", "early_edges"]
    try:
        values = ngspice.parse_values(output, names, "model")
    except ngspice.NgspiceError as error:
        raise ModelBenchError(str(error)) from error
    if values["errors"] != 0:
        raise ModelBenchError(f"model: {values['errors']:g} bits read wrong")
    if values["early_edges"] != 0:
        raise ModelBenchError(f"model: {values['early_edges']:g} clock edges came within cycle_ps")
    if values["access_ps"] <= 0:
        raise ModelBenchError("model: no read set an access time")
    return values["access_ps"], {CODE: values["commit_dv_mv"], 1: values["commit_dv_code1_mv"]}


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise ModelBenchError(f"transistor access {transistor_ns:g} ns is not positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# RUN
def main(argv=None, env=None):
    parser = argparse.ArgumentParser(prog="python3 -m rusense.modelbench")
    parser.parse_args(argv)
    env = os.environ if env is None else env
    try:
        run = environment(env)
        flat = flat_slice(run["netlist"].read_text())
        setup = Setup(run["header"], run["netlist"], flat, run["folder"])

        parameters = dict(QUIET)
        parameters["swing_mv"] = run["vdd"] / 2 * 1000
        parameters["cycle_ps"] = readdeck.PERIOD_NS * 1000
        timing, differentials = timing_run(setup)
        parameters.update(timing)
        parameters["slew_mv_ps"] = bitline_run(setup)
        parameters.update(commit_parameters(timing, parameters["slew_mv_ps"], differentials, *TIMING_CODES))
        latch = latch_parameters(*latch_run(setup), parameters["swing_mv"])
        parameters.update({name: latch[name] for name in ("tau_l_ps", "t0_ps", "t_out_ps")})

        transistor_ns = transistor_read(setup)
        model_ps, model_dv_mv = model_read(parameters, run["folder"] / "model")
        model_ns = model_ps / 1000
        error = error_pct(model_ns, transistor_ns)
    except (ModelBenchError, ngspice.NgspiceError, size.SizeError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"latch_fit_residual_pct = {100 * latch['latch_residual']:.3g}")
    for code in sorted(model_dv_mv):
        print(f"dv_commit_code{code}_model_mv = {model_dv_mv[code]:.4g}")
        print(f"dv_commit_code{code}_block_mv = {differentials[f'dv_commit_code{code}_mv']:.4g}")
    print(f"dv_se_code{CODE}_block_mv = {differentials[f'dv_se_code{CODE}_mv']:.4g}")
    print(f"access_model_ns = {model_ns:.6g}")
    print(f"access_transistor_ns = {transistor_ns:.6g}")
    print(f"access_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
