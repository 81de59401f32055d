# ----------------------------------------------------------------------
# make_core_parasitic.py   Extracted node parasitics of one drawn core
# ----------------------------------------------------------------------
"""Write a test case: a design record and the parasitic of every node.

The extracted netlist must be Magic's RC extraction of the core drawn from
that record (signoff extract signoff/csbpf.toml csbpf_core). The parasitic
is the node bench's total less the drawn MIM, as the node report gives it.
With --phase-lines the case holds instead the wiring of every phase line,
the sum of its capacitors to every other net.

    python tests/cases/make_core_parasitic.py --record build/csbpf/design.json \
        --extracted build/extracted/csbpf_core.spice --out tests/cases/core_gain12.json
"""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from scurel import primitives, report, sizing  # noqa: E402


def node_parasitics(record, extracted):
    with tempfile.TemporaryDirectory() as folder:
        totals = report.node_ff(extracted, Path(folder) / "nodes")
    caps = record["caps"]
    unit = primitives.unit_cap_ff(caps["unit_side_um"])
    drawn = {"R": caps["cr_units"] * unit, "H": caps["ch_units"] * unit, "M": 0.0}
    return {node: round(totals[node] - drawn["M" if node.startswith("M") else node[0]], 3)
            for node in primitives.NODES}


def phase_lines(extracted):
    wiring = report.wiring_ff(extracted)
    return {f"P{k}": round(wiring[f"P{k}"], 3) for k in range(8)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--phase-lines", action="store_true", help="write the phase line wiring instead")
    args = parser.parse_args()

    record = sizing.read_record(args.record)
    record.pop("parasitics_ff", None)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    case = {
        "generated": f"tests/cases/make_core_parasitic.py on commit {commit}, from the RC extraction "
                     "of the core drawn from this record",
        "record": record,
    }
    if args.phase_lines:
        case["wiring_ff"] = phase_lines(args.extracted)
    else:
        case["parasitic_ff"] = node_parasitics(record, args.extracted)
    Path(args.out).write_text(json.dumps(case, indent=2, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
