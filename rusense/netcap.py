"""Capacitance of nets in an extracted netlist, summed over every capacitor on the net.

    python3 -m rusense.netcap NETLIST NET [NET ...]
    python3 -m rusense.netcap NETLIST --pairs out outb --columns 4
"""

import argparse
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetcapError(RuntimeError):
    pass


def value(text):
    """A SPICE capacitance in farads."""
    lower = text.lower()
    if lower and lower[-1] in SCALE:
        mantissa, scale = lower[:-1], SCALE[lower[-1]]
    else:
        mantissa, scale = lower, 1.0
    try:
        return float(mantissa) * scale
    except ValueError:
        raise NetcapError(f"capacitor value '{text}' is not a number") from None


def net_caps(path):
    """Total capacitance on each net, in fF. A coupling capacitor counts on both nets."""
    totals = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            if not line[:1] in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) < 4:
                raise NetcapError(f"line {number}: capacitor without two nets and a value")
            farads = value(fields[3])
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not totals:
        raise NetcapError(f"no capacitors in {path}")
    return totals


def pick(totals, net):
    if net not in totals:
        raise NetcapError(f"net {net} has no capacitance in the netlist")
    return totals[net]


def pairs(totals, first, second, columns):
    """Rows of (column, first net fF, second net fF, first less second) for each column."""
    rows = []
    for column in range(columns):
        a = pick(totals, f"{first}{column}")
        b = pick(totals, f"{second}{column}")
        rows.append((column, a, b, a - b))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rusense.netcap")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--pairs", nargs=2, metavar=("FIRST", "SECOND"))
    parser.add_argument("--columns", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        totals = net_caps(args.netlist)
        for net in args.nets:
            print(f"{net} = {pick(totals, net):.3f} fF")
        if args.pairs:
            first, second = args.pairs
            print(f"| column | {first}, fF | {second}, fF | difference, fF |")
            print("|---|---|---|---|")
            for column, a, b, difference in pairs(totals, first, second, args.columns):
                print(f"| {column} | {a:.3f} | {b:.3f} | {difference:+.3f} |")
    except (OSError, NetcapError) as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
