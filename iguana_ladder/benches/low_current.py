import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .tau import OPTIONS, bench_lines, code_lines, read_start, start_lines

PICO = 1e-12
LOW = 100e-12  # A, devices under this are checked
RATIO = 3.0  # least |id| over the zero-drive current
OPEN = 1e-3  # V, |vds| under which no channel current flows
OFF = 0.3  # V past zero gate drive toward off; the servoed section units sit up to 0.2 V past it
CODE = 15
INPUT = 0.8  # V at inp
KIT = "sky130_fd_pr__"
QUANTITIES = ("id", "vgs", "vds", "vbs")
BENCH_INSTANCE = "xdut"

CORNERS = (spice.CORNERS[2], spice.Corner("tt_85C", "tt", 1.80, 85, "typical"))
COMMAND = "make check-low-current"
SOURCE = "iguana_ladder/benches/low_current.py"


class NetlistError(ValueError):
    """A netlist line that the hierarchy walk can't place."""


class LowCurrentError(RuntimeError):
    """A value that the judgement can't use."""


# HIERARCHY

@dataclass(frozen=True)
class KitDevice:
    path: str  # instance path from the testbench, lower case as ngspice spells it
    model: str
    nodes: tuple[str, ...]
    parameters: str  # W, L and junction parameters as the netlist gives them

    @property
    def polarity(self) -> str | None:
        """n or p for a kit FET, None for the kit's other devices."""
        kind = self.model.removeprefix(KIT)[:4]
        return {"nfet": "n", "pfet": "p"}.get(kind)

    def vector(self, quantity: str) -> str:
        return f"@m.{self.path}.m{self.model}[{quantity}]"


def logical_lines(netlist: str) -> list[str]:
    lines: list[str] = []
    for line in netlist.splitlines():
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line {line!r} has no line to continue")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuits(netlist: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of every subcircuit, by lower-case name."""
    found: dict[str, tuple[list[str], list[list[str]]]] = {}
    current: list[list[str]] | None = None
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{line!r} opens a subcircuit inside another or names none")
            name = words[1].lower()
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = []
            found[name] = (ports, current)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{line!r} closes no subcircuit")
            current = None
        elif current is not None:
            current.append(words)
    if current is not None:
        raise NetlistError("the netlist ends inside a subcircuit")
    return found


def kit_devices(netlist: str, top: str = "integrator", prefix: str = BENCH_INSTANCE) -> list[KitDevice]:
    """Every kit device below top, in netlist order, by its instance path under prefix."""
    definitions = subcircuits(netlist)
    if top.lower() not in definitions:
        raise NetlistError(f"the netlist defines no subcircuit {top}")
    devices: list[KitDevice] = []

    def walk(name: str, path: str, above: tuple[str, ...]) -> None:
        for words in definitions[name][1]:
            if not words[0].lower().startswith("x"):
                raise NetlistError(f"{name}: {' '.join(words)!r} is not a subcircuit instance")
            positional = [word for word in words[1:] if "=" not in word]
            parameters = words[1 + len(positional):]
            if len(positional) < 2 or any("=" not in word for word in parameters):
                raise NetlistError(f"{name}: {' '.join(words)!r} has no nodes and subcircuit, or "
                                   "parameters before them")
            target, nodes = positional[-1].lower(), tuple(word.lower() for word in positional[:-1])
            here = f"{path}.{words[0].lower()}"
            if target.startswith(KIT):
                devices.append(KitDevice(here, target, nodes, " ".join(parameters)))
            elif target not in definitions:
                raise NetlistError(f"{here} is an instance of {target}, which the netlist does not define")
            elif target in above:
                raise NetlistError(f"{here} instantiates {target} inside itself")
            elif len(nodes) != len(definitions[target][0]):
                raise NetlistError(f"{here} connects {len(nodes)} nodes to the {len(definitions[target][0])} "
                                   f"ports of {target}")
            else:
                walk(target, here, above + (target,))

    walk(top.lower(), prefix, (top.lower(),))
    return devices


# OPERATING POINT

@dataclass(frozen=True)
class Point:
    device: KitDevice
    id: float  # A, as the model reports it
    vgs: float  # V
    vds: float  # V
    vbs: float  # V


def sign(device: KitDevice) -> int:
    # ngspice's BSIM4 reports a pfet's vgs, vds and vbs multiplied by its type, so an on pfet
    # shows a positive vgs. Its id runs from whichever terminal acts as the drain and is positive
    # in either direction, for both types, so currents are compared as magnitudes.
    return -1 if device.polarity == "p" else 1


def fets(devices: list[KitDevice]) -> list[KitDevice]:
    chosen = [device for device in devices if device.polarity]
    for device in chosen:
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.path} connects {len(device.nodes)} nodes, not drain, gate, source and bulk")
    return chosen


def op_deck(cell: IntegratorCell, drops: dict[str, dict[str, float]], corner: spice.Corner,
            devices: list[KitDevice]) -> str:
    lines = [f"* low-current devices of the integrator at {corner.name}",
             spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}", f".param vdd={corner.vdd}",
             cell.spice(), *bench_lines(cell, INPUT), *start_lines(drops), OPTIONS,
             ".control", *code_lines(CODE, cell.drivers.bits), "op"]
    for index, device in enumerate(devices):
        lines += [f"echo {quantity}{index} = $&{device.vector(quantity)}" for quantity in QUANTITIES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(found: dict[str, list[float]], devices: list[KitDevice]) -> list[Point]:
    """Each device's op values; a missing or repeated value fails."""
    points = []
    for index, device in enumerate(devices):
        values = {quantity: spice.one(found, f"{quantity}{index}") for quantity in QUANTITIES}
        points.append(Point(device, values["id"], *(sign(device) * values[name] for name in ("vgs", "vds", "vbs"))))
    return points


# ZERO DRIVE

def zero_drive_deck(corner: spice.Corner, points: list[Point]) -> str:
    """A copy of each device alone, source and gate at 0 V, drain and bulk at its own op values."""
    lines = [f"* zero-drive copies at {corner.name}", spice.kit_corner(corner.process, corner.passives),
             f".temp {corner.temp}", ""]
    for index, point in enumerate(points):
        device = point.device
        lines += [f"X{index} d{index} 0 0 b{index} {device.model} {device.parameters}",
                  f"VD{index} d{index} 0 {point.vds:.9g}", f"VB{index} b{index} 0 {point.vbs:.9g}"]
    lines += ["", OPTIONS, ".control", "op"]
    lines += [f"echo zero{index} = $&@m.x{index}.m{point.device.model}[id]" for index, point in enumerate(points)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def zero_drive(corner: spice.Corner, points: list[Point], folder: Path) -> list[float]:
    """Current of each device's copy at zero gate drive, A as the model reports it."""
    if not points:
        return []
    found = spice.run(zero_drive_deck(corner, points), folder, "zero_drive")
    return [spice.one(found, f"zero{index}") for index in range(len(points))]


# JUDGEMENT

def classify(polarity: str, vgs: float, vds: float) -> str:
    """off for a device that carries no channel current or is driven off, else judged."""
    if polarity not in ("n", "p"):
        raise LowCurrentError(f"polarity {polarity!r} is neither n nor p")
    if abs(vds) < OPEN:
        return "off"
    past_zero = -vgs if polarity == "n" else vgs
    return "off" if past_zero > OFF else "judged"


def ratio(current: float, zero: float) -> float:
    if not (math.isfinite(current) and math.isfinite(zero)) or zero == 0:
        raise LowCurrentError(f"no ratio of {current} A over a zero-drive current of {zero} A")
    return abs(current) / abs(zero)


def is_miss(current: float, zero: float) -> bool:
    return ratio(current, zero) < RATIO


@dataclass(frozen=True)
class Judged:
    path: str
    vgs: float  # V
    current: float  # A
    zero: float  # A at zero gate drive

    @property
    def ratio(self) -> float:
        return ratio(self.current, self.zero)

    @property
    def miss(self) -> bool:
        return is_miss(self.current, self.zero)


def by_ratio(rows: list[Judged]) -> list[Judged]:
    return sorted(rows, key=lambda row: (row.ratio, row.path))


@dataclass(frozen=True)
class Result:
    corner: spice.Corner
    devices: int  # kit FETs in the integrator
    judged: list[Judged]  # least ratio first
    off: list[Point]

    @property
    def misses(self) -> int:
        return sum(row.miss for row in self.judged)


def judge(corner: spice.Corner, points: list[Point], zeros: list[float]) -> Result:
    low = [point for point in points if abs(point.id) < LOW]
    if len(zeros) != len(low):
        raise LowCurrentError(f"{len(zeros)} zero-drive currents for {len(low)} devices under {LOW / PICO:g} pA")
    judged, off = [], []
    for point, zero in zip(low, zeros):
        if classify(point.device.polarity, point.vgs, point.vds) == "off":
            off.append(point)
        else:
            judged.append(Judged(point.device.path, point.vgs, point.id, zero))
    return Result(corner, len(points), by_ratio(judged), off)


# REPORT

def table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, lines[0], rule, *lines[1:], rule]


def report(results: list[Result]) -> str:
    lines = [f".. Generated by `{COMMAND}` from {SOURCE}; do not edit.", "",
             "Low-current devices at 85 C", "===========================", "",
             "At 85 C a long lvt device with its gate at its source still carries picoamperes, as much as "
             f"some of the integrator's signal paths carry at code {CODE}. We take the operating point of the "
             f"integrator at code {CODE} and {INPUT:g} V at inp, with the tau bench's bias, and compare every "
             f"FET that carries under {LOW / PICO:g} pA with a copy of itself alone. The copy has the same model, "
             "W, L and junction parameters, its source and gate at 0 V, and its drain and bulk at the device's "
             f"own vds and vbs. A device is a miss when its current is less than {RATIO:g} times the copy's.", "",
             f"A device with under {OPEN * 1000:g} mV across its channel (a MOS capacitor, or a dummy with drain "
             f"and source tied), or with its gate more than {OFF * 1000:g} mV past zero drive toward off (a "
             "switch, or an off dummy), is counted as off and is not judged. Currents are the channel currents "
             "that the model reports, as magnitudes, and vgs has its physical sign. The judged devices are listed by ratio, least first.", ""]
    for result in results:
        corner = result.corner
        title = f"{corner.name} ({corner.process}, {corner.passives} passives, {corner.temp:g} C, {corner.vdd:g} V)"
        lines += [title, "-" * len(title), "",
                  f"Of the integrator's {result.devices} FETs, {len(result.judged) + len(result.off)} carry under "
                  f"{LOW / PICO:g} pA. {len(result.judged)} are judged and {len(result.off)} are off. "
                  f"{result.misses} of the judged devices miss.", ""]
        if not result.judged:
            continue
        rows = [["device", "vgs (mV)", "id (pA)", "zero drive (pA)", "ratio", "miss"]]
        rows += [[row.path, f"{row.vgs * 1000:.1f}", f"{abs(row.current) / PICO:.3g}", f"{abs(row.zero) / PICO:.3g}",
                  f"{row.ratio:.3g}", "miss" if row.miss else ""] for row in result.judged]
        lines += [*table(rows), ""]
    return "\n".join(lines)


def write_points(path: Path, points: list[Point], zeros: dict[str, float]) -> None:
    lines = ["path,model,id,vgs,vds,vbs,zero_drive,class"]
    for point in points:
        device = point.device
        zero = zeros.get(device.path)
        kind = "" if zero is None else classify(device.polarity, point.vgs, point.vds)
        lines.append(f"{device.path},{device.model},{point.id:.6g},{point.vgs:.6g},{point.vds:.6g},{point.vbs:.6g},"
                     f"{'' if zero is None else f'{zero:.6g}'},{kind}")
    path.write_text("\n".join(lines) + "\n")


def check(corner: spice.Corner, work: Path, cell: IntegratorCell | None = None,
          drops: dict[str, dict[str, float]] | None = None) -> Result:
    """Judge one corner; each device's values are kept in devices.csv of the corner's run folder."""
    cell = IntegratorCell() if cell is None else cell
    drops = read_start() if drops is None else drops
    folder = work / corner.name
    devices = fets(kit_devices(cell.spice(), cell.name))
    found = spice.run(op_deck(cell, drops, corner, devices), folder, "op")
    points = read_points(found, devices)
    low = [point for point in points if abs(point.id) < LOW]
    zeros = zero_drive(corner, low, folder)
    write_points(folder / "devices.csv", points, {point.device.path: zero for point, zero in zip(low, zeros)})
    return judge(corner, points, zeros)


def main() -> None:
    parser = argparse.ArgumentParser(description="Devices of the integrator under 100 pA at 85 C against "
                                                 "their current at zero gate drive.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/checks/low_current"))
    args = parser.parse_args()
    results = [check(corner, args.work) for corner in CORNERS]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(results))
    for result in results:
        print(f"{result.corner.name}: {len(result.judged)} judged, {len(result.off)} off")
        for row in result.judged[:5]:
            print(f"  {row.path} ratio {row.ratio:.3g}{' miss' if row.miss else ''}")
    for result in results:
        print(f"{result.corner.name}: {result.misses} misses")


if __name__ == "__main__":
    main()
