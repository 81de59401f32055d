# ----------------------------------------------------------------------
# make_phase_lines.py   Extracted phase line wiring of one drawn core
# ----------------------------------------------------------------------
"""Write a test case: a design record and the wiring of every phase line.

The extracted netlist must be Magic's RC extraction of the core drawn from
that record (signoff extract signoff/csbpf.toml csbpf_core). The wiring is
the sum of the capacitors from each P line to every other net.

    python tests/cases/make_phase_lines.py --record build/csbpf/design.json \
        --extracted build/extracted/csbpf_core.spice --out tests/cases/core_phase_lines.json
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from scurel import report, sizing  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    record = sizing.read_record(args.record)
    record.pop("parasitics_ff", None)
    wiring = report.wiring_ff(args.extracted)
    lines = {f"P{k}": round(wiring[f"P{k}"], 3) for k in range(8)}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    case = {
        "generated": f"tests/cases/make_phase_lines.py on commit {commit}, from the RC extraction "
                     "of the core drawn from this record",
        "record": record,
        "wiring_ff": lines,
    }
    Path(args.out).write_text(json.dumps(case, indent=2, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
