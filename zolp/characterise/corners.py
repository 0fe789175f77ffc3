# ------------------------------------------------------------------------------
# corners.py  Process corners of the locked limits and their models
# ------------------------------------------------------------------------------

import dataclasses
import math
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
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not pathlib.Path(root, MODELS).is_file():
        raise FileNotFoundError(f"PDK_ROOT {root} does not hold {MODELS}")
    return pathlib.Path(root)


def corner(entry, where):
    """One [[corner]] table, every key present and of its kind."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise ValueError(f"{where} has no {' '.join(missing)}")
    for key in ("name", "process"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise ValueError(f"{where} has {key} {entry[key]!r}, not a name")

    # TOML booleans are ints to Python, and TOML allows nan and inf
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where} has {key} {value!r}, not a number")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))


def read(path=LIMITS):
    """The [[corner]] tables of the locked limits."""
    with open(path, "rb") as stream:
        try:
            entries = tomllib.load(stream).get("corner", [])
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ValueError(f"{path}: corner is not a list of tables")
    found = [corner(entry, f"{path}: corner {at}") for at, entry in enumerate(entries, 1)]
    if not found:
        raise ValueError(f"{path} names no corner")

    # Runs and results are keyed by corner name
    names = [item.name for item in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"{path} names corner {' '.join(twice)} twice")
    return found


def model_lines(corner):
    """The deck lines that load the kit's thick-oxide MOS models at this corner."""
    return [f'.lib "{pdk_root() / MODELS}" {corner.section}', f".temp {corner.temp:g}"]


def spiceinit():
    """One thread per run, a fixed seed, and the kit's compiled models."""
    models = [f"osdi '{path}'" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    return "\n".join(["set num_threads=1", "set rndseed=1", "set ng_nomodcheck", *models, ""])
