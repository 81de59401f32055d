# ----------------------------------------------------------------------
# profile.py   Run-time profile of the response bench by part
# ----------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, phases, spice

ROOT     = Path(__file__).resolve().parent.parent
BENCH    = ROOT / "benches" / "response.sp"
DECKS    = ROOT / "benches" / "profile"
INCLUDES = ("phases.inc", "tones.inc")

# part name, deck, what stands in for the rest
PARTS = (
    ("csbpf",       None,          "the response bench itself"),
    ("gm and core", "gm_core.sp",  "ideal phases"),
    ("core",        "core.sp",     "ideal phases and transconductor"),
    ("gm-cell",     "gm.sp",       "4 pF on each mixer node"),
    ("phases",      "phases.sp",   "lumped line loads"),
)

STATISTICS = {
    "analysis_s":  r"Total analysis time \(seconds\)",
    "load_s":      r"Matrix load time",
    "factor_s":    r"Matrix factor time",
    "solve_s":     r"Matrix solve time",
    "points":      r"Transient timepoints",
    "rejected":    r"Rejected timepoints",
    "iterations":  r"Transient iterations",
    "equations":   r"Circuit Equations",
}


class ProfileError(RuntimeError):
    """A profile run gave no statistics."""


def bench_parameters(deck=BENCH):
    """Window, span, ceiling and tolerance of the response bench."""
    text = deck.read_text()
    values = {}
    for name in ("window", "span", "tmax", "rtol"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise ProfileError(f"no .param {name} in {deck}")
        values[name] = match[1]
    return values


def statistics(text):
    """ngspice's rusage figures from a run's output."""
    found = {}
    for name, label in STATISTICS.items():
        values = re.findall(rf"^{label}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if len(values) != 1:
            raise ProfileError(f"{len(values)} values of {label!r} in the run's output, 1 expected")
        found[name] = float(values[0])
    return found


def write_include(corner, record, folder):
    """profile.inc: kit sections, supply, line load, and the bench's step control and length."""
    bench = bench_parameters()
    load = max(record["loads"]["lines_ff"].values())
    text = (corner.lib_lines()
            + f".param vdd = {corner.vdd:g}\n"
            + f".param cline = {load:.2f}f\n"
            + f".param tmax = {bench['tmax']}\n"
            + f".param rtol = {bench['rtol']}\n"
            + f".param tstop = {{{bench['window']} + {bench['span']} + 1n}}\n"
            + ".include csbpf.spice\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "profile.inc").write_text(text)


def run_part(part, corner, record, schematic, folder):
    name, deck, _ = part
    folder = Path(folder) / name.replace(" ", "_")
    write_include(corner, record, folder)
    if deck is None:
        # the bench takes its models and cells from its caller
        title, body = BENCH.read_text().split("\n", 1)
        (folder / "block.sp").write_text(f"{title}\n.include profile.inc\n{body}")
        deck = folder / "block.sp"
    else:
        deck = DECKS / deck
    files = [schematic, *(DECKS / include for include in INCLUDES)]
    spice.run(deck, folder, files=files, figures_expected=False)
    try:
        return statistics((folder / "ngspice.out").read_text(errors="replace"))
    except ProfileError as error:
        raise ProfileError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scurel profile")
    parser.add_argument("--phases", default="build/csbpf/phases.json")
    parser.add_argument("--schematic", default="build/spice/csbpf.spice")
    parser.add_argument("--folder", default="build/runs/profile")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        corner = corners.get(args.corner)
        record = phases.read(args.phases)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_part, part, corner, record, args.schematic, args.folder) for part in PARTS]
            results = [future.result() for future in futures]
    except (ProfileError, spice.SimulationError, corners.CornerError, phases.DriverError, OSError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 2

    whole = results[0]["analysis_s"]
    print(f"{'part':<13}{'stand-in for the rest':<34}{'core-min':>9}{'share':>7}{'points':>8}{'rejected':>9}"
          f"{'iter/pt':>8}{'load %':>7}{'LU %':>6}{'equations':>10}")
    for (name, _, stand_in), found in zip(PARTS, results):
        lu = found["factor_s"] + found["solve_s"]
        print(f"{name:<13}{stand_in:<34}{found['analysis_s'] / 60:9.3f}{found['analysis_s'] / whole:7.2f}"
              f"{found['points']:8.0f}{found['rejected']:9.0f}{found['iterations'] / found['points']:8.2f}"
              f"{100 * found['load_s'] / found['analysis_s']:7.1f}{100 * lu / found['analysis_s']:6.1f}"
              f"{found['equations']:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
