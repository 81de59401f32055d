# ----------------------------------------------------------------------
# spice.py   Batch ngspice runs in their own folders
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import filter as csfilter

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice did not run to the end, or printed no figure, or PDK names a kit the tool does not know."""


def kit():
    """The kit named by PDK, the first known one when PDK is unset; any other is refused."""
    name = os.environ.get("PDK", csfilter.KITS[0])
    try:
        csfilter.check_kit(name)
    except csfilter.TargetError as error:
        raise SimulationError(f"PDK: {error}") from None
    return name


def kit_root():
    name = kit()
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise SimulationError(f"no {name} ngspice set-up under {root}")
    return root


def run(deck, folder, files=(), figures_expected=True):
    """Run one deck in `folder` with the kit's .spiceinit; return its figures.

    A deck whose figures come from its data files alone passes
    figures_expected=False.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    root = kit_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for entry in (deck, *files):
        source, name = entry if isinstance(entry, tuple) else (entry, Path(entry).name)
        if not (folder / name).exists() or not (folder / name).samefile(source):
            shutil.copy(source, folder / name)
    environment = dict(os.environ, PDK=root.name, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"{deck} failed; see {folder / 'ngspice.out'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"{deck}: unreadable figure line {line.strip()!r}") from None
    if not figures and figures_expected:
        raise SimulationError(f"{deck} printed no figure; see {folder / 'ngspice.out'}")
    return figures
