# ----------------------------------------------------------------------
# response_post.py   Figures of the response bench from its runs
# ----------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scurel import filter as csfilter
from scurel import measure, sizing

ROOT = Path(__file__).resolve().parent.parent

# three LO periods at 52% CK duty, and the steps before the window that give the pole
DUTY_WINDOW = (10.5e-9, 25.5e-9)
LEAD        = 16
AMPLITUDE   = 10e-3


def logged(log, name):
    """The one value that the run printed under `name`."""
    values = re.findall(rf"^{name}\s*=\s*([0-9.eE+-]+)", log, re.M)
    if len(values) != 1:
        raise measure.MeasurementError(f"{len(values)} values of {name} in run.log, 1 expected")
    try:
        return float(values[0])
    except ValueError:
        raise measure.MeasurementError(f"{name} in run.log reads {values[0]!r}, not a number") from None


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = os.environ.get("SIGNOFF_VDD")
if vdd is None:
    print("response_post: SIGNOFF_VDD is not set", file=sys.stderr)
    sys.exit(2)
try:
    log = (folder / "run.log").read_text(errors="replace")
    start = logged(log, "window_start_ns") * 1e-9
    analysis = logged(log, r"Total analysis time \(seconds\)")
    settle = sizing.settle_s(sizing.read_record(os.environ.get("SCUREL_RECORD", ROOT / "build/csbpf/design.json")))
except (OSError, ValueError, measure.MeasurementError, csfilter.TargetError) as error:
    print(f"response_post: {error}", file=sys.stderr)
    sys.exit(2)

status = measure.main(["response", str(folder / "response.txt"), "--vdd", vdd, "--amplitude", repr(AMPLITUDE),
                       "--start", repr(start), "--lead", str(LEAD), "--probe", "xdut.", "--settle", repr(settle),
                       "--phase-window", *(repr(value) for value in DUTY_WINDOW)])

# ngspice runs on one thread, so its analysis time is the core time
if status == 0:
    print(f"core_minutes = {analysis / 60:.3g}")
sys.exit(status)
