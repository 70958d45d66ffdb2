#!/usr/bin/env python3
# Wiring capacitance by net

import argparse
import sys
from collections import defaultdict

from merge_fingers import value


def totals(text):
    """Sum of the extracted wiring capacitors on each net, in farads."""
    found = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed capacitor: {line}")
        capacitance = value(fields[3])
        for net in fields[1:3]:
            found[net] += capacitance
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of net pairs that must match.")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="NET/NET pairs, such as GP/GM")
    args = parser.parse_args(argv)
    try:
        found = totals(open(args.netlist).read())
    except (OSError, ValueError) as error:
        raise SystemExit(f"wiring: {error}")

    # Report each pair
    for pair in args.pairs:
        first, _, second = pair.partition("/")
        missing = [net for net in (first, second) if net not in found]
        if not second or missing:
            raise SystemExit(f"wiring: {args.netlist} has no wiring on {', '.join(missing) or pair}")
        print(f"wiring: {first} {found[first] * 1e15:.3f} fF, {second} {found[second] * 1e15:.3f} fF, "
              f"difference {(found[first] - found[second]) * 1e15:+.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
