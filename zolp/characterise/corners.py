# ------------------------------------------------------------------------------
# corners.py  Process corners of the locked limits and their models
# ------------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import tomllib

LIMITS = pathlib.Path("signoff/zolp.limits.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
OSDI   = "ihp-sg13g2/libs.tech/ngspice/osdi"


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def section(self):
        return f"mos_{self.process}"

    @property
    def library(self):
        """zolp_tt_3p30V_27C, the Liberty name and file stem."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"zolp_{self.name}_{volts}V_{self.temp:g}C"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, MODELS).is_file():
        raise FileNotFoundError(f"PDK_ROOT does not hold {MODELS}")
    return pathlib.Path(root)


def read(path=LIMITS):
    """The [[corner]] tables of the locked limits."""
    with open(path, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


def model_lines(corner):
    """The deck lines that load the kit's thick-oxide MOS models at this corner."""
    return [f'.lib "{pdk_root() / MODELS}" {corner.section}', f".temp {corner.temp:g}"]


def spiceinit():
    """One thread per run, a fixed seed, and the kit's compiled models."""
    models = [f"osdi '{path}'" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    return "\n".join(["set num_threads=1", "set rndseed=1", "set ng_nomodcheck", *models, ""])
