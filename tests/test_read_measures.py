import re
import subprocess

import pytest

from rusense import readdeck


VDD = 1.8
ACCESS_NS = [1.3, 1.45, 1.2, 1.35]
SWING_V = [0.2, 0.15, 0.3, 0.25]
CYCLE_CHARGE_PC = [4.0, 5.0, 6.0, 3.0]


def read_cycles(codes=(7,)):
    cycles = readdeck.pattern([0, 15], codes)
    return cycles, readdeck.read_words(cycles, readdeck.preset())


def synthetic_deck(flip_bit=None, drop_se=False, access_ns=ACCESS_NS, swing_v=SWING_V, codes=(7,), flip_read=1):
    """Waveforms with a known answer, in the node names that the read deck measures.

    With several codes the figures of each list repeat for every code in turn.
    """
    cycles, held = read_cycles(codes)
    reads = sum(1 for cycle in cycles if cycle.checked and not cycle.write)
    access_ns = [access_ns[index % len(access_ns)] for index in range(reads)]
    swing_v = [swing_v[index % len(swing_v)] for index in range(reads)]
    charge_pc = [CYCLE_CHARGE_PC[index % len(CYCLE_CHARGE_PC)] for index in range(reads)]
    end = readdeck.edge_time(len(cycles))
    clock = [(0.0, 0.0)]
    for index in range(len(cycles)):
        rise = readdeck.edge_time(index)
        clock += [(rise, 0.0), (rise + 0.02, VDD), (rise + 1.0, VDD), (rise + 1.02, 0.0)]
    q_level = {bit: VDD * ((held[0] >> bit) & 1) for bit in range(16)}
    q_points = {bit: [(0.0, q_level[bit])] for bit in range(16)}
    se_points = [(0.0, 0.0)]
    bl_points = {bit: [(0.0, VDD)] for bit in range(16)}
    blb_points = {bit: [(0.0, VDD)] for bit in range(16)}
    current = [(0.0, 0.0)]
    read_index = 0
    for index, cycle in enumerate(cycles):
        if cycle.write or not cycle.checked:
            continue
        rise = readdeck.edge_time(index)
        clock_half = rise + 0.01
        word = cycle.word
        if flip_bit is not None and read_index == flip_read:
            word ^= 1 << flip_bit
        for bit in range(16):
            level = VDD * ((word >> bit) & 1)
            cross = clock_half + access_ns[read_index] + 0.001 * bit
            q_points[bit] += [(cross - 0.01, q_level[bit]), (cross + 0.01, level)]
            q_level[bit] = level
            low = bl_points if (word >> bit) & 1 == 0 else blb_points
            low[bit] += [(rise + 0.5, VDD), (rise + 0.9, VDD - 4 * swing_v[read_index]),
                         (rise + 2.5, VDD)]
            high = blb_points if low is bl_points else bl_points
            high[bit] += [(rise + 0.5, VDD), (rise + 2.5, VDD)]
        if not drop_se:
            se_points += [(rise + 0.59, 0.0), (rise + 0.61, VDD), (rise + 1.5, VDD), (rise + 1.52, 0.0)]
        # one pulse of supply charge a read cycle, 1 ns wide
        amps = charge_pc[read_index] * 1e-12 / 1e-9
        current += [(rise + 1.0, 0.0), (rise + 1.01, amps), (rise + 1.99, amps), (rise + 2.0, 0.0)]
        read_index += 1

    def pwl(points):
        ordered = []
        for time, value in sorted(points, key=lambda point: point[0]):
            if ordered and time <= ordered[-1][0]:
                time = ordered[-1][0] + 1e-4
            ordered.append((time, value))
        return " ".join(f"{time:.5f}n {value:.5f}" for time, value in ordered)

    lines = ["synthetic read waveforms", f"vmacro vdd 0 {VDD}", "imacro vdd 0 pwl(" + pwl(current) + ")"]
    lines.append("vclk clk 0 pwl(" + pwl(clock) + ")")
    for bit in range(16):
        lines.append(f"vq{bit} q{bit} 0 pwl(" + pwl(q_points[bit]) + ")")
    lines.append("xtop 0 fake")
    lines.append(".subckt fake vss")
    lines.append("vse se vss pwl(" + pwl(se_points) + ")")
    for bit in range(16):
        lines.append(f"vbl{bit} bl{bit} vss pwl(" + pwl(bl_points[bit]) + ")")
        lines.append(f"vblb{bit} blb{bit} vss pwl(" + pwl(blb_points[bit]) + ")")
    lines.append(".ends fake")
    lines.append(f".tran 5p {end:.3f}n")
    by_code = len(codes) > 1
    lines += [".control", *readdeck.vectors(cycles), "run", *readdeck.measures(by_code), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(tmp_path, **options):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(**options))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_known_figures(tmp_path, order):
    access_ns = ACCESS_NS[::order]
    swing_v = SWING_V[::order]
    found = figures(tmp_path, access_ns=access_ns, swing_v=swing_v)
    assert found["errors"] == 0
    # worst over reads and bits: the slowest read plus the last bit's offset
    assert found["access_ns"] == pytest.approx(max(access_ns) + 0.015, abs=0.005)
    # least swing at se 50%, a quarter of the way into each ramp of 4 x swing
    assert found["bl_diff_mv"] == pytest.approx(min(swing_v) * 1e3, rel=0.05)
    mean_charge = sum(CYCLE_CHARGE_PC) / len(CYCLE_CHARGE_PC)
    assert found["energy_pj"] == pytest.approx(mean_charge * VDD, rel=0.02)


def test_wrong_bit_is_counted(tmp_path):
    found = figures(tmp_path, flip_bit=5)
    assert found["errors"] == 1


def test_missing_strobe_prints_no_timing(tmp_path):
    found = figures(tmp_path, drop_se=True)
    assert "access_ns" not in found and "bl_diff_mv" not in found
    assert found["read_missing_measures"] > 0


@pytest.mark.parametrize("flip_read, wrong_code", [(1, 7), (3, 2), (5, 7), (6, 2)])
def test_errors_by_code(tmp_path, flip_read, wrong_code):
    # reads run 7 7 2 2 in the checkerboard pass and 7 7 2 2 in the inverse pass
    found = figures(tmp_path, flip_bit=3, flip_read=flip_read, codes=(7, 2))
    assert found["errors"] == 1
    assert found[f"errors_code{wrong_code}"] == 1
    assert found[f"errors_code{9 - wrong_code}"] == 0
    assert "errors_code3" not in found


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_by_code(tmp_path, order):
    swing_v = [0.2, 0.15, 0.3, 0.25][::order]
    found = figures(tmp_path, swing_v=swing_v, codes=(7, 2))
    # code 7 takes the first two swings of each pass, code 2 the last two
    assert found["bl_diff_code7_mv"] == pytest.approx(min(swing_v[:2]) * 1e3, rel=0.05)
    assert found["bl_diff_code2_mv"] == pytest.approx(min(swing_v[2:]) * 1e3, rel=0.05)
    assert found["bl_diff_mv"] == pytest.approx(min(swing_v) * 1e3, rel=0.05)


def test_one_code_prints_no_figures_by_code(tmp_path):
    found = figures(tmp_path)
    assert not any(name.startswith("errors_code") for name in found)
