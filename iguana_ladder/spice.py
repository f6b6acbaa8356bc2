import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
# A singular matrix during the first direct iterations is only a warning, because gmin stepping
# follows; an analysis that fails in the end says so on its own line.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"no convergence|dc solution failed|could not be simulated|"
                   r"unable to open|undefined parameter|could not find|too (few|many) parameters", re.I)


# The kit runs in ngspice's HSPICE mode, as sign-off runs it. The solver's path to an operating
# point differs between the modes, so a deck that converges in one can fail in the other.
INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10")


class KitError(RuntimeError):
    """The kit's model files are missing, or hold no line that is needed."""


class SpiceError(RuntimeError):
    """A simulation failed, or printed a figure that can't be read."""


def kit_folder() -> Path:
    """The kit's combined model library, which ngspice and sign-off both simulate."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"{folder / 'sky130.lib.spice'} does not exist")
    return folder


def kit_library(section: str) -> str:
    return f".lib {kit_folder() / 'sky130.lib.spice'} {section}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


# the sign-off corners
CORNERS = (Corner("tt", "tt", 1.80, 27, "typical"), Corner("ss_cold", "ss", 1.62, 0, "high"),
           Corner("ff_hot", "ff", 1.98, 85, "low"))

PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def kit_corner(process: str, passives: str = "typical", mismatch: bool = False) -> str:
    """Model includes for a process corner with both passives at one end, as the kit's library
    builds its sections; the library itself pairs ss and ff only with typical passives."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"process corner {process!r} is not one of the kit's")
    if passives not in PASSIVES:
        raise KitError(f"passives {passives!r} are not one of {', '.join(PASSIVES)}")
    folder = kit_folder()
    parameter, pair = PASSIVES[passives]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameter}.spice",
             f"continuous/parameters_cap_{parameter}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{pair}__cap_{pair}.spice", f"rescap/res_{pair}__cap_{pair}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise KitError(f"the kit has no {', '.join(missing)}")
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", int(mismatch)), ("MC_PR_SWITCH", 0),
             ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return "\n".join(lines + [f".include {folder / name}" for name in files])


def figures(text: str) -> dict[str, list[float]]:
    """Every 'name = number' line of a log; a line with a name and no number fails."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"unparsed figure line: {line.strip()}")
        found.setdefault(match[1].lower(), []).append(value)
    return found


def run(deck: str, folder: Path, name: str = "run") -> dict[str, list[float]]:
    """Run a deck in batch mode on one thread, in its own folder, and return its figures.

    A non-zero exit or an error line in the log raises SpiceError.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return figures(log)


def one(found: dict[str, list[float]], name: str) -> float:
    """The single value of a figure; none or several fail."""
    values = found.get(name.lower(), [])
    if len(values) != 1:
        raise SpiceError(f"figure {name} printed {len(values)} times, not once")
    return values[0]
