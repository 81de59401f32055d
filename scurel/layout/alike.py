# ----------------------------------------------------------------------
# alike.py   Extracted wiring of the generator's repeated nets
# ----------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from ..report import _number, base_net

PHASES = 8
EXTRACTED = "build/extracted/csbpf_phases.spice"
NETS = {"P": "phase line", "L": "latch output L_k", "X": "latch node X_k", "PB": "phase gate output"}


def couplings(extracted):
    """Capacitance in fF between every pair of nets, keys in both orders, names in lower case."""
    pairs = defaultdict(float)
    found = 0
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        first, second = base_net(words[1]).lower(), base_net(words[2]).lower()
        if first == second:
            continue
        value = _number(words[3]) * 1e15
        pairs[first, second] += value
        pairs[second, first] += value
        found += 1
    if not found:
        raise ValueError(f"{extracted} holds no wiring capacitance")
    return pairs


def table(extracted):
    """Per phase k: wiring of P_k, L_k, X_k and PB_k, and the coupling of P_k to P_(k+1), in fF."""
    pairs = couplings(extracted)
    totals = defaultdict(float)
    for (net, _), value in pairs.items():
        totals[net] += value
    rows = []
    for k in range(PHASES):
        row = {"k": k}
        for prefix in NETS:
            name = f"{prefix}{k}".lower()
            if name not in totals:
                raise ValueError(f"{extracted} has no net {prefix}{k}")
            row[prefix] = totals[name]
        row["next"] = pairs.get((f"p{k}", f"p{(k + 1) % PHASES}"), 0.0)
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scurel.layout.alike",
                                     description="extracted wiring of the generator's repeated nets")
    parser.add_argument("extracted", nargs="?", default=EXTRACTED)
    args = parser.parse_args(argv)
    try:
        rows = table(args.extracted)
    except (OSError, ValueError) as error:
        print(f"alike: {error}", file=sys.stderr)
        return 2
    print(f"{'k':>2} {'P_k':>7} {'to P_k+1':>9} {'L_k':>7} {'X_k':>7} {'PB_k':>7}   (fF, {args.extracted})")
    for row in rows:
        print(f"{row['k']:>2} {row['P']:7.2f} {row['next']:9.2f} {row['L']:7.2f} {row['X']:7.2f} {row['PB']:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
