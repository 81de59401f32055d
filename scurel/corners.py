# ----------------------------------------------------------------------
# corners.py   Process corners of the specification
# ----------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "csbpf.limits.toml"

MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
CAP_SECTIONS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


class CornerError(ValueError):
    """A corner that the specification does not hold, or one it garbles."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str

    def lib_lines(self):
        """The kit library sections and temperature of this corner, as SPICE lines."""
        return (f".lib cornerMOSlv.lib {MOS_SECTIONS[self.process]}\n"
                f".lib cornerCAP.lib {CAP_SECTIONS[self.cap]}\n"
                f".temp {self.temp:g}\n")


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no specification at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not TOML: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry["cap"])
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner {entry.get('name', '?')} in {path} is incomplete: {error}") from None
        if corner.process not in MOS_SECTIONS or corner.cap not in CAP_SECTIONS:
            raise CornerError(f"corner {corner.name} names an unknown process or cap corner")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} holds no corner")
    return corners


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the specification has {', '.join(corners)}")
    return corners[name]


def mim_scale(corner):
    """Area capacitance of cap_cmim at a corner over its typical value, from the kit's cap corners."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    path = root / "cornerCAP.lib"
    if not path.is_file():
        raise CornerError(f"no cap corner library at {path}")
    text = path.read_text()
    values = {}
    for section in (CAP_SECTIONS["typ"], CAP_SECTIONS[corner.cap]):
        body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        match = body and re.search(r"^\.param cap_carea\s*=\s*(?:([0-9.]+)\*)?([0-9.eE+-]+)\s*$", body[1], re.M)
        if not match:
            raise CornerError(f"no cap_carea in section {section} of {path}")
        values[section] = float(match[1] or 1.0) * float(match[2])
    return values[CAP_SECTIONS[corner.cap]] / values[CAP_SECTIONS["typ"]]
