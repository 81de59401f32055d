# ----------------------------------------------------------------------
# make_phase_lines.py   Extracted phase line wiring of one drawn generator
# ----------------------------------------------------------------------
"""Write a test case: phase generator sizes and the extracted wiring of its lines.

The extracted netlist must be Magic's RC extraction of the generator drawn
from those sizes (signoff extract signoff/csbpf.toml csbpf_phases).

    python tests/cases/make_phase_lines.py --phases build/csbpf/phases.json \
        --extracted build/extracted/csbpf_phases.spice --out tests/cases/phases_line_wiring.json
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from scurel import report  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phases", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    sizes = json.loads(Path(args.phases).read_text())
    wiring = report.wiring_ff(args.extracted)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    case = {
        "generated": f"tests/cases/make_phase_lines.py on commit {commit}, from the RC extraction "
                     "of the phase generator drawn from these sizes",
        "phases": {"cells": sizes["cells"], "driver": sizes["driver"]},
        "wiring_ff": {f"P{k}": round(wiring[f"P{k}"], 3) for k in range(8)},
    }
    Path(args.out).write_text(json.dumps(case, indent=2, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
