import math
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..blocks.splitter import SplitterCell
from ..primitives.mos import device_line
from ..sizing.division import read_table
from ..sizing.ota import TARGET as OTA_GM
from .division import NANO, bench_lines, read_start, restart_lines

MIRROR = (0.42, 20.0)  # um, W and L of each device of side B's mirror stand-in
MIRROR_SERIES = 2  # devices in a string, since the kit bins nfet_01v8_lvt only to L 20 um
MIRROR_SOURCE = 0.2  # V, the stand-in's common source over vss
MIRROR_DRAIN = 0.5  # V, where both of its drains are held
REGULATION = 1e4  # V/V, the stand-in's ideal gate amplifier
CODES = (0, 15)
CURRENTS = (2.1e-9, 5e-9)  # A, each candidate's common-mode current into a side

# The kit's devices divide their mismatch by sqrt(l w mult) and carry no m themselves, so a
# large mult switches one device's mismatch off. Its draw is still made, which keeps every
# other device's draw in a sample the same.
NO_MISMATCH = " mult=1e12"

# Device groups, by the subcircuit that holds them and the start of their instance names.
GROUPS = {
    "section1_output": ("section 1, output units", {"splitter_side": ("XS1O",)}),
    "section1_discard": ("section 1, discard units", {"splitter_side": ("XS1D",)}),
    "section2": ("section 2 units", {"splitter_side": ("XS2",)}),
    "section3": ("section 3 units", {"splitter_side": ("XS3",)}),
    "switches": ("steering switches", {"splitter_side": ("XSW",)}),
    "servo": ("servo amplifiers", {"splitter_servo": ("X",), "splitter_side": ("XCG",)}),
    "discard": ("discard amplifiers, sinks and bleeds",
                {"splitter_hold": ("X",), "splitter_side": ("XSINK", "XBLEED", "XCK")}),
    "mirror": ("side B's mirror stand-in", {"side_mirror": ("X",)}),
    "rest": ("bias, string, PTAT generator and decoder", {}),
}


class PathError(ValueError):
    pass


def group_of(subckt: str, instance: str) -> str:
    for name, (_, places) in GROUPS.items():
        if any(instance.upper().startswith(prefix) for prefix in places.get(subckt, ())):
            return name
    return "rest"


def with_mismatch(netlist: str, groups: set[str] | None) -> str:
    """The netlist with every kit device outside the groups switched to no mismatch; None keeps all."""
    if groups is None:
        return netlist
    unknown = groups - set(GROUPS)
    if unknown:
        raise PathError(f"no device group {', '.join(sorted(unknown))}")
    lines, subckt = [], ""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = ""
        elif words and words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__") for word in words):
            if group_of(subckt, words[0]) not in groups:
                line += NO_MISMATCH
        lines.append(line)
    return "\n".join(lines) + "\n"


def mirror_spice() -> str:
    """Side B's nfet mirror with its common source raised, so its gate can go below its source."""
    lines = [".subckt side_mirror mi mo g cs vss"]
    for name, drain in (("MIN", "mi"), ("MOUT", "mo")):
        nodes = ["cs", *[f"{name.lower()}{k}" for k in range(1, MIRROR_SERIES)], drain]
        lines += [device_line(f"{name}{k}", nodes[k + 1], "g", nodes[k], "vss", "nfet_01v8_lvt", *MIRROR)
                  for k in range(MIRROR_SERIES)]
    return "\n".join(lines + [".ends side_mirror"])


def mirror_lines() -> list[str]:
    """Bench around the stand-in: side B's output current copied into its input, whose drain an
    ideal amplifier holds at the output's, so the two drains sit at one potential."""
    return [
        "* side B's mirror stand-in",
        "FMI vss mi VOB 1",
        f"VCS cs 0 {MIRROR_SOURCE:g}",
        f"VMO mo 0 {MIRROR_DRAIN:g}",
        f"EGATE g 0 mi mo {REGULATION:g}",
        "Xmirror mi mo g cs vss side_mirror",
    ]


@dataclass(frozen=True)
class Run:
    """One run of the side path: corner, temperature, and the mismatch sample with its groups."""

    corner: spice.Corner = spice.CORNERS[0]
    temp: float | None = None  # C, the corner's when None
    seed: int | None = None  # no mismatch when None
    groups: frozenset[str] | None = None  # groups with mismatch, all when None
    currents: tuple[float, float] = CURRENTS  # A into each side, the lower first

    @property
    def celsius(self) -> float:
        return self.corner.temp if self.temp is None else self.temp


def deck(run: Run, drops: dict[str, float] | None = None) -> str:
    """Both splitter sides and side B's mirror at codes 0 and 15 and at the run's two input currents."""
    drops = read_start() if drops is None else drops
    mismatch = run.seed is not None
    netlist = with_mismatch(SplitterCell().spice() + mirror_spice() + "\n", run.groups if mismatch else None)
    lines = ["* side path of the splitter with side B's mirror",
             spice.kit_corner(run.corner.process, run.corner.passives, mismatch=mismatch)]
    if mismatch:
        lines.append(f".option seed={run.seed}")
    lines += [f".temp {run.celsius:g}", f".param vdd={run.corner.vdd}", netlist,
              *bench_lines(drops), *mirror_lines(), ".control", *restart_lines(drops), ""]
    low, high = (current / NANO for current in run.currents)
    if not 0 < low < high:
        raise PathError(f"input currents {run.currents} must be positive and rising")
    lines.append(f"dc VINPUT {low:g} {high:g} {high - low:g} VWORD {CODES[0]} {CODES[1]} {CODES[1] - CODES[0]}")
    for point in range(len(CODES) * len(CURRENTS)):
        lines += [f"let value = abs(i(VOA)[{point}]) * 1e12", "echo side_a_pa = $&value",
                  f"let value = abs(i(VOB)[{point}]) * 1e12", "echo side_b_pa = $&value",
                  f"let value = abs(i(VMO)[{point}]) * 1e12", "echo mirror_pa = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Point:
    code: int
    current: float  # A into each side
    side_a: float  # pA out of side A
    side_b: float  # pA out of side B
    mirror: float  # pA sunk by the mirror

    @property
    def split_error(self) -> float:
        """Side A over side B, less one."""
        return self.side_a / self.side_b - 1

    @property
    def mirror_error(self) -> float:
        return self.mirror / self.side_b - 1

    @property
    def path_error(self) -> float:
        """Side A over what the mirror sinks, less one: the relative current left at out."""
        return self.side_a / self.mirror - 1

    def offset_mv(self, gm: float = OTA_GM) -> float:
        """Offset at out of the path's error alone, in mV; out rises when A is larger.

        The OTA's differential current reaches out through each side's own ratio, so the input
        that nulls the current at out is 2 (I_A - I_M) / (I_A + I_M) I_cm / Gm.
        """
        return 1000 * 2 * (self.side_a - self.mirror) / (self.side_a + self.mirror) * self.current / gm


def points(text: str, currents: tuple[float, float] = CURRENTS) -> list[Point]:
    """The four points of a run's log, code-major; a missing, extra or garbled figure fails."""
    try:
        found = spice.figures(text)
    except spice.SpiceError as error:
        raise PathError(str(error)) from None
    count = len(CODES) * len(CURRENTS)
    columns = [found.get(name, []) for name in ("side_a_pa", "side_b_pa", "mirror_pa")]
    if any(len(column) != count for column in columns):
        raise PathError(f"the log holds {', '.join(str(len(column)) for column in columns)} values of the three "
                        f"currents, not {count} each")
    result = []
    for k in range(count):
        a, b, m = (column[k] for column in columns)
        if min(a, b, m) <= 0 or not all(math.isfinite(value) for value in (a, b, m)):
            raise PathError(f"point {k} holds a current that is not positive: {a}, {b}, {m} pA")
        result.append(Point(CODES[k // len(currents)], currents[k % len(currents)], a, b, m))
    return result


def run_folder(run: Run, work: Path) -> Path:
    folder = work / f"{run.corner.name}_{run.celsius:g}C"
    if run.currents != CURRENTS:
        folder = folder / "_".join(f"{current / NANO:g}nA" for current in run.currents)
    folder = folder / ("nominal" if run.seed is None else f"seed{run.seed}")
    if run.groups is not None:
        folder = folder / ("_".join(sorted(run.groups)) or "none")
    return folder


def run_points(run: Run, work: Path) -> list[Point]:
    folder = run_folder(run, work)
    spice.run(deck(run), folder)
    return points((folder / "run.log").read_text(), run.currents)


def ideal(code: int) -> float:
    return float(read_table()[code])
