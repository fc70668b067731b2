import argparse
import math
import sys
from pathlib import Path

import numpy as np

from rusense import fit, ngspice

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

VDD = 1.8
TEMP = 25
ROWS = 16
COLUMNS = 16

# WIRES
# Wiring that one drawn cell adds (Magic extraction of rs_bitcell alone at
# tt_1v80_25): bitline and wordline strap over a 3.0 by 3.825 um cell.
CELL_BITLINE_WIRE_FF = 0.609
CELL_WORDLINE_WIRE_FF = 1.243
WORDLINE_WIRE_FF = COLUMNS * CELL_WORDLINE_WIRE_FF
SE_TRUNK_FF = 10.0

# UNIT INVERTER OF BOTH CHAINS
UNIT_PMOS_W = 2.0
UNIT_NMOS_W = 1.0

# SWEEPS
FANOUTS = range(1, 9)
DIFFERENCES_MV = np.geomspace(4, 200, 10)
LATCH_SWING = VDD / 2          # output moves from vdd to its vdd/2 crossing
BITLINE_STEP = 0.2             # bitline capacitance is taken over the sensing range
TIME_STEP = "1p"

# BITLINE SWEEP
# The slew is taken between these drops below vdd, inside the sensing range.
SLEW_FROM_MV = 20.0
SLEW_TO_MV = 120.0
CODE_STEP_MV = 20.0

# BUDGETS
OFFSET_SIGMA_MV = 5.0
NOISE_SIGMA_MV = 0.8

CELLS = ("rs_bitcell", "rs_precharge", "rs_write_driver", "rs_sense_amp", "rs_out_latch", "rs_se_driver")


class SizeError(RuntimeError):
    pass


def mosfet(name, drain, gate, source, body, kind, width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (
        f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 l=0.15 w={width} nf=1 "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    )


def header(title, cells=()):
    lines = [f"* {title}", f".lib {KIT_LIB} tt", f".temp {TEMP}", f".param vdd={VDD}"]
    lines += [f".include {BUILD / cell}.spice" for cell in cells]
    lines += [
        ".subckt unit in out vdd vss",
        mosfet("xp", "out", "in", "vdd", "vdd", "pfet", UNIT_PMOS_W),
        mosfet("xn", "out", "in", "vss", "vss", "nfet", UNIT_NMOS_W),
        ".ends unit",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]
    return lines


def control(analysis, measures):
    return [".control", "set num_threads=1", analysis, *measures, ".endc", ".end", ""]


# STAGE SWEEP
def stage_deck():
    lines = header("rusense size: unit inverter delay against fan-out")
    lines.append("vin src 0 pulse(0 {vdd} 100p 40p 40p 600p 1.4n)")
    measures = []
    for f in FANOUTS:
        # Two shaping stages at the same fan-out give the stage under test a real input edge.
        lines.append(f"xshape1_{f} src first_{f} vdd vss unit")
        lines.append(f"xshape2_{f} first_{f} in_{f} vdd vss unit")
        lines.append(f"xdut_{f} in_{f} out_{f} vdd vss unit")
        for copy in range(f):
            lines.append(f"xload_{f}_{copy} out_{f} end_{f}_{copy} vdd vss unit")
        for copy in range(f - 1):
            lines.append(f"xside1_{f}_{copy} first_{f} side1_{f}_{copy} vdd vss unit")
            lines.append(f"xside2_{f}_{copy} in_{f} side2_{f}_{copy} vdd vss unit")
        half = VDD / 2
        measures += [
            f"meas tran fall_{f} trig v(in_{f}) val={half} rise=1 targ v(out_{f}) val={half} fall=1",
            f"meas tran rise_{f} trig v(in_{f}) val={half} fall=1 targ v(out_{f}) val={half} rise=1",
        ]
    return "\n".join(lines + control(f"tran {TIME_STEP} 1.4n", measures))


def stage_sweep(folder):
    log = ngspice.run(stage_deck(), folder, "stage")
    names = [f"{edge}_{f}" for f in FANOUTS for edge in ("fall", "rise")]
    values = ngspice.parse_values(log, names, "stage sweep")
    delays = [(values[f"fall_{f}"] + values[f"rise_{f}"]) / 2 for f in FANOUTS]
    return list(FANOUTS), delays


# LATCH SWEEP
def latch_deck():
    lines = header("rusense size: sense amplifier delay against input difference", CELLS)
    lines += [
        "vsrc src 0 pulse(0 {vdd} 100p 40p 40p 1.6n 4n)",
        "xsein src se_in_b vdd vss unit",
        "xsein2 se_in_b se_in vdd vss unit",
        "xsed se_in vdd vdd se vdd vss rs_se_driver",
        f"cse_trunk se vss {SE_TRUNK_FF}f",
    ]
    measures = []
    count = len(DIFFERENCES_MV)
    for index in range(COLUMNS):
        # Columns beyond the sweep carry 100 mV so se still drives 16 amplifiers.
        difference = DIFFERENCES_MV[index] / 1000 if index < count else 0.1
        lines += [
            f"vbl{index} bl_src{index} 0 {{vdd}}",
            f"vblb{index} blb_src{index} 0 {{vdd - {difference:.6g}}}",
            f"rbl{index} bl_src{index} bl{index} 5k",
            f"rblb{index} blb_src{index} blb{index} 5k",
            f"cbl{index} bl{index} vss 25f",
            f"cblb{index} blb{index} vss 25f",
            f"xsa{index} se bl{index} blb{index} out{index} outb{index} vdd vss rs_sense_amp",
            f"xlat{index} out{index} outb{index} q{index} vdd vss rs_out_latch",
            f"cq{index} q{index} vss 10f",
            f".ic v(xlat{index}.state)=0",
        ]
        if index < count:
            measures.append(
                f"meas tran latch_{index} trig v(se) val={VDD / 2} rise=1 "
                f"targ v(outb{index}) val={VDD / 2} fall=1"
            )
    return "\n".join(lines + control(f"tran {TIME_STEP} 1.6n", measures))


def latch_sweep(folder):
    log = ngspice.run(latch_deck(), folder, "latch")
    names = [f"latch_{index}" for index in range(len(DIFFERENCES_MV))]
    values = ngspice.parse_values(log, names, "latch sweep")
    return DIFFERENCES_MV / 1000, [values[name] for name in names]


# LOADS AND CELL CURRENT
def load_deck():
    lines = header("rusense size: chain loads, bitline capacitance and cell current", CELLS)
    ramp_up = "pwl(0 0 100p 0 300p {vdd})"
    ramp_down = f"pwl(0 {{vdd}} 100p {{vdd}} 300p {{vdd - {BITLINE_STEP}}})"
    lines += [
        # unit inverter input, loaded by a copy of itself
        f"vunit unit_in 0 {ramp_up}",
        "xunit unit_in unit_out vdd vss unit",
        "xunit_load unit_out unit_end vdd vss unit",
        # se inputs of 16 amplifiers
        f"vse se 0 {ramp_up}",
        "vsa_blb sa_blb 0 {vdd - 0.1}",
    ]
    for index in range(COLUMNS):
        lines.append(f"xse{index} se vdd sa_blb se_out{index} se_outb{index} vdd vss rs_sense_amp")
    lines += [f"vwl wl 0 {ramp_up}"]
    for index in range(ROWS):
        lines.append(f"xwl{index} wl vdd vdd vdd vss rs_bitcell")
        lines.append(f".ic v(xwl{index}.q)={VDD if index % 2 else 0}")
    # bitline parts, each on its own line
    lines += [f"vcells bl_cells 0 {ramp_down}"]
    for index in range(ROWS):
        lines.append(f"xcell{index} vss bl_cells vdd vdd vss rs_bitcell")
        lines.append(f".ic v(xcell{index}.q)={VDD}")
    lines += [
        f"vpre bl_pre 0 {ramp_down}",
        "xpre vdd bl_pre vdd vdd rs_precharge",
        f"vwrite bl_write 0 {ramp_down}",
        "xwrite vss vss bl_write vdd vdd vss rs_write_driver",
        f"vsense bl_sense 0 {ramp_down}",
        "xsense vss bl_sense vdd sense_out sense_outb vdd vss rs_sense_amp",
        # read current of one cell storing 0 into a bitline held at vdd
        "vread bl_read 0 {vdd}",
        "xread vdd bl_read vdd vdd vss rs_bitcell",
        ".ic v(xread.q)=0 v(xread.qb)={vdd}",
    ]
    measures = [
        "meas tran unit_charge integ i(vunit) from=50p to=400p",
        "meas tran se_charge integ i(vse) from=50p to=400p",
        "meas tran wl_charge integ i(vwl) from=50p to=400p",
        "meas tran cells_charge integ i(vcells) from=50p to=400p",
        "meas tran pre_charge integ i(vpre) from=50p to=400p",
        "meas tran write_charge integ i(vwrite) from=50p to=400p",
        "meas tran sense_charge integ i(vsense) from=50p to=400p",
        "meas tran read_current avg i(vread) from=350p to=400p",
    ]
    return "\n".join(lines + control(f"tran {TIME_STEP} 400p", measures))


def loads(folder):
    log = ngspice.run(load_deck(), folder, "loads")
    names = [
        "unit_charge", "se_charge", "wl_charge", "cells_charge",
        "pre_charge", "write_charge", "sense_charge", "read_current",
    ]
    values = ngspice.parse_values(log, names, "load run")

    # A source that charges a node draws negative current in ngspice.
    def rising(name):
        return -values[name] / VDD * 1e15

    def falling(name):
        return values[name] / BITLINE_STEP * 1e15

    result = {
        "unit_ff": rising("unit_charge"),
        "se_amplifiers_ff": rising("se_charge"),
        "wl_cells_ff": rising("wl_charge"),
        "bl_wire_ff": ROWS * CELL_BITLINE_WIRE_FF,
        "bl_cells_ff": falling("cells_charge"),
        "bl_precharge_ff": falling("pre_charge"),
        "bl_write_ff": falling("write_charge"),
        "bl_sense_ff": falling("sense_charge"),
        "cell_current_ua": -values["read_current"] * 1e6,
    }
    for name, value in result.items():
        if value <= 0:
            raise SizeError(f"load run: {name} is {value:.3g}, a load must be positive")
    return result


# BITLINE SWEEP
def bitline_deck():
    """One column as the array has it: 16 cells, the wire, precharge and write
    driver off, and the amplifier's input pair with se low. Row 0 reads a 0."""
    lines = header("rusense size: bitline slew of one read", CELLS)
    lines += [
        "vsrc src 0 pulse(0 {vdd} 100p 40p 40p 2n 4n)",
        "xwl_in src wl_b vdd vss unit",
        "xwl_drive wl_b wl vdd vss unit",
        f"cwl wl vss {WORDLINE_WIRE_FF:.2f}f",
        "xread wl bl blb vdd vss rs_bitcell",
        ".ic v(xread.q)=0 v(xread.qb)={vdd} v(bl)={vdd} v(blb)={vdd}",
    ]
    for index in range(1, ROWS):
        lines.append(f"xidle{index} vss bl blb vdd vss rs_bitcell")
        lines.append(f".ic v(xidle{index}.q)={{vdd}} v(xidle{index}.qb)=0")
    wire = ROWS * CELL_BITLINE_WIRE_FF
    lines += [
        f"cw_bl bl vss {wire:.2f}f",
        f"cw_blb blb vss {wire:.2f}f",
        "xpre vdd bl blb vdd rs_precharge",
        "xwrite vss vss bl blb vdd vss rs_write_driver",
        "xsense vss bl blb sense_out sense_outb vdd vss rs_sense_amp",
    ]
    measures = [
        f"meas tran slew_from when v(bl)={VDD - SLEW_FROM_MV / 1000} fall=1",
        f"meas tran slew_to when v(bl)={VDD - SLEW_TO_MV / 1000} fall=1",
    ]
    return "\n".join(lines + control(f"tran {TIME_STEP} 1.5n", measures))


def bitline_slew(t_from, t_to, from_mv=SLEW_FROM_MV, to_mv=SLEW_TO_MV):
    """Slew in V/s from the times at which the bitline fell from_mv and to_mv."""
    if not 0 < t_from < t_to:
        raise SizeError(f"bitline sweep: the {to_mv:g} mV crossing ({t_to:.3g} s) must follow "
                        f"the {from_mv:g} mV crossing ({t_from:.3g} s)")
    return (to_mv - from_mv) / 1000 / (t_to - t_from)


def vernier_delta(slew, step_mv=CODE_STEP_MV):
    """Difference of the two delay lines' steps that adds step_mv a code."""
    if slew <= 0:
        raise SizeError(f"vernier: slew {slew:.3g} V/s, it must be positive")
    return step_mv / 1000 / slew


def bitline_sweep(folder):
    log = ngspice.run(bitline_deck(), folder, "bitline")
    values = ngspice.parse_values(log, ["slew_from", "slew_to"], "bitline sweep")
    return bitline_slew(values["slew_from"], values["slew_to"])


# REPORT
def plan(stage, latch, parts, offset_mv, noise_mv, v_trip, swept_slew=None):
    tau, parasitic, _ = stage
    tau_l, t0, _ = latch

    wl_load = parts["wl_cells_ff"] + WORDLINE_WIRE_FF
    se_load = parts["se_amplifiers_ff"] + SE_TRUNK_FF
    chains = {}
    for name, load in (("wordline", wl_load), ("se", se_load)):
        ratio = load / parts["unit_ff"]
        chains[name] = (load, ratio) + fit.choose_stages(ratio, parasitic, odd=True)

    bitline_ff = sum(parts[name] for name in ("bl_wire_ff", "bl_cells_ff", "bl_precharge_ff", "bl_write_ff", "bl_sense_ff"))
    estimate = parts["cell_current_ua"] * 1e-6 / (bitline_ff * 1e-15)
    slew = estimate if swept_slew is None else swept_slew
    best_swing = tau_l * slew
    statistical = (6 * offset_mv + 3 * noise_mv) / 1000
    target = max(best_swing, statistical)
    return {
        "chains": chains,
        "bitline_ff": bitline_ff,
        "slew": slew,
        "slew_estimate": estimate,
        "delta": vernier_delta(slew),
        "best_swing": best_swing,
        "bitline_time": best_swing / slew,
        "latch_time": tau_l * math.log(LATCH_SWING / best_swing) + t0,
        "latch_ln_part": tau_l * math.log(LATCH_SWING / best_swing),
        "statistical": statistical,
        "target": target,
        "k": (VDD - v_trip) / target,
        "best_ratio": fit.best_ratio(parasitic),
    }


def report(stage, latch, parts, result, offset_mv, noise_mv, v_trip):
    tau, parasitic, stage_spread = stage
    tau_l, t0, latch_spread = latch
    print("STAGE DELAY FIT  d = tau (p + f)")
    print(f"  tau = {tau * 1e12:.2f} ps   p = {parasitic:.2f}   residual {100 * stage_spread:.1f}%")
    print(f"  best stage ratio f_opt = {result['best_ratio']:.2f}")
    print("LATCH DELAY FIT  t = tau_l ln(V_swing/dV) + t0")
    print(f"  V_swing = {LATCH_SWING:.2f} V   tau_l = {tau_l * 1e12:.2f} ps   t0 = {t0 * 1e12:.1f} ps   residual {100 * latch_spread:.1f}%")
    print("LOADS")
    print(f"  unit inverter input (P {UNIT_PMOS_W} / N {UNIT_NMOS_W} um)  {parts['unit_ff']:.2f} fF")
    print(f"  wordline: {ROWS} cells {parts['wl_cells_ff']:.1f} fF + wire {WORDLINE_WIRE_FF:.1f} fF")
    print(f"  se: {COLUMNS} amplifiers {parts['se_amplifiers_ff']:.1f} fF + trunk {SE_TRUNK_FF:.1f} fF")
    print("CHAINS  odd number of inverters after the NAND3")
    for name, (load, ratio, count, stage_ratio, delay) in result["chains"].items():
        stages = "stage" if count == 1 else "stages"
        print(f"  {name}: load {load:.1f} fF = {ratio:.1f} units, {count} {stages} at ratio {stage_ratio:.2f}, "
              f"{delay * tau * 1e12:.0f} ps")
    print("BITLINE")
    print(f"  wire {parts['bl_wire_ff']:.1f} fF, {ROWS} access junctions {parts['bl_cells_ff']:.1f} fF, "
          f"precharge {parts['bl_precharge_ff']:.1f} fF, write driver {parts['bl_write_ff']:.1f} fF, "
          f"amplifier input {parts['bl_sense_ff']:.1f} fF")
    print(f"  C_BL = {result['bitline_ff']:.1f} fF   I_cell = {parts['cell_current_ua']:.1f} uA   "
          f"I_cell/C_BL = {result['slew_estimate'] * 1e-9:.3f} mV/ps")
    print(f"  swept s = {result['slew'] * 1e-9:.3f} mV/ps (bitline {SLEW_FROM_MV:g} to {SLEW_TO_MV:g} mV below vdd)")
    print("VERNIER")
    print(f"  delta = {CODE_STEP_MV:g} mV / s = {result['delta'] * 1e12:.1f} ps a code")
    print("SENSING AT dV* = tau_l s")
    print(f"  dV* = {result['best_swing'] * 1000:.1f} mV")
    print(f"  bitline {result['bitline_time'] * 1e12:.1f} ps, latch tau_l ln(V_swing/dV*) "
          f"{result['latch_ln_part'] * 1e12:.1f} ps (plus t0, {result['latch_time'] * 1e12:.1f} ps)")
    print("STROBE SWING")
    print(f"  6 x {offset_mv:g} mV offset + 3 x {noise_mv:g} mV noise = {result['statistical'] * 1000:.1f} mV")
    print(f"  target swing = {result['target'] * 1000:.1f} mV")
    print(f"  replica k = (vdd - V_trip) / target = ({VDD} - {v_trip:.2f}) / {result['target'] * 1000:.1f} mV "
          f"= {result['k']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rusense.size")
    parser.add_argument("--offset-mv", type=float, default=OFFSET_SIGMA_MV, help="offset sigma")
    parser.add_argument("--noise-mv", type=float, default=NOISE_SIGMA_MV, help="input-referred noise, rms")
    parser.add_argument("--v-trip", type=float, default=VDD / 2, help="replica detector trip point")
    parser.add_argument("--out", type=Path, default=BUILD / "size", help="folder for decks and logs")
    args = parser.parse_args(argv)

    missing = [cell for cell in CELLS if not (BUILD / f"{cell}.spice").is_file()]
    if missing:
        print(f"size: missing netlists {', '.join(missing)} in {BUILD}; run make netlist", file=sys.stderr)
        return 2

    try:
        fanouts, delays = stage_sweep(args.out)
        stage = fit.fit_stage(fanouts, delays)
        differences, latch_delays = latch_sweep(args.out)
        latch = fit.fit_latch(differences, latch_delays, LATCH_SWING)
        parts = loads(args.out)
        swept = bitline_sweep(args.out)
        result = plan(stage, latch, parts, args.offset_mv, args.noise_mv, args.v_trip, swept)
    except (ngspice.NgspiceError, fit.FitError, SizeError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    report(stage, latch, parts, result, args.offset_mv, args.noise_mv, args.v_trip)
    return 0


if __name__ == "__main__":
    sys.exit(main())
