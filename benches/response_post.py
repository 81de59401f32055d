# ----------------------------------------------------------------------
# response_post.py   Figures of the response bench from its runs
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scurel import measure

# window of three LO periods, opening on a CK edge after start-up
START = 15.5e-9
STOP  = 30.5e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = os.environ.get("SIGNOFF_VDD")
if vdd is None:
    print("response_post: SIGNOFF_VDD is not set", file=sys.stderr)
    sys.exit(2)
status = measure.main(["phases", str(folder / "duty48.txt"), str(folder / "duty52.txt"),
                       "--vdd", vdd, "--start", repr(START), "--stop", repr(STOP), "--probe", "xdut."])

# ngspice runs on one thread, so the time from the deck to its last data file stands for its core time
if status == 0:
    minutes = ((folder / "duty52.txt").stat().st_mtime - (folder / "run.sp").stat().st_mtime) / 60
    print(f"core_minutes = {minutes:.3g}")
sys.exit(status)
