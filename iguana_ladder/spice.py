import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"no convergence|singular matrix|"
                   r"unable to open|undefined parameter|could not find|too (few|many) parameters", re.I)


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
    (folder / ".spiceinit").write_text("set num_threads=1\n")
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
