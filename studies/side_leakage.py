import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches import side_path  # noqa: E402
from iguana_ladder.blocks.splitter import SplitterCell  # noqa: E402
from iguana_ladder.primitives.mos import MIN_LENGTH, device_line, junctions  # noqa: E402
from iguana_ladder.tech import rule, snap  # noqa: E402

PICO = 1e-12
GMIN = 1e-17  # S, as every bench sets it
BOLTZMANN = 8.617087e-5  # eV/K, the constant of the kit's BSIM4 code
KELVIN = 273.15
# ngspice's BSIM4 gives a junction of no area and no perimeter a saturation current of its
# own, at every temperature, so a device line without geometry is not a junction-free one.
BARE = 1e-14  # A
HAND_TOLERANCE = 0.01  # relative, simulation against the card
# A holding source's current is good only to a few aA at these settings (abstol is 1e-17 A, and
# the values step by about 4e-19 A), so a terminal current is also allowed this much.
TERMINAL_RESOLUTION = 5e-18  # A
NET_LIMIT = 0.03e-12  # A into out at 85 C
MATCH_LIMIT = 0.05  # the drains' difference over the larger
SPREAD = (0.8, 1.2)  # balancing width, and so area, at minus and plus 20%
PEAK = 0.5e-9  # A, a side's signal peak at 400 mVpp
CANDIDATES = {"trim": 2.1e-9, "chopping": 5e-9}  # A, each candidate's I_cm
CODES = side_path.CODES
NODE = "o"  # the side's output drain inside splitter_side

TT, SS_COLD, FF_HOT = spice.CORNERS
CASES = {"ff_hot": (FF_HOT, 85.0), "tt_85C": (TT, 85.0), "tt_100C": (TT, 100.0), "ss_cold": (SS_COLD, 0.0)}
LEAKAGE_CASES = ("ff_hot", "tt_85C", "ss_cold")
FLOOR_CASES = ("tt_85C", "tt_100C", "ff_hot")
SIZING_CASE = "ff_hot"

# output stage stand-ins, each an end strip on its node
STAGE = {
    "mirror_out": ("nfet_01v8_lvt", 0.42, 20.0, "out"),  # n+ drain of the mirror's output string
    "mirror_in": ("nfet_01v8_lvt", 0.42, 20.0, "mi"),  # n+ drain of its input string, on ob
    "cascode_drain": ("pfet_01v8_lvt", 1.0, 20.0, "out"),  # side A's pfet cascode, not built yet
    "cascode_source": ("pfet_01v8_lvt", 1.0, 20.0, "oa"),
}
SINGLE = (1.0, 20.0)  # um, a single long mirror device
BALANCE = "pfet_01v8_lvt"  # an off dummy, drain and source on the node, gate and well at vdd
UNIT_DEVICE = "pfet_01v8_lvt"


class LeakageError(RuntimeError):
    """A card, log or figure that can't be read, or a result that disagrees with the card."""


# KIT CARD

@dataclass(frozen=True)
class Card:
    """Junction parameters of one model bin, in the card's SI units."""

    polarity: int  # +1 nmos, -1 pmos
    area: float  # A/m2, jss
    perimeter: float  # A/m, jsws
    emission: float  # njs
    exponent: float  # xtis
    tnom: float  # C
    dwj: float  # m, width lost on each side of the gate edge


def model_bins(text: str, device: str) -> list[tuple[str, dict[str, str]]]:
    """Type and parameters of every .model bin inside the kit subcircuit of a device."""
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M)
    end = re.search(rf"^\.ends\s+sky130_fd_pr__{device}\b", text, re.M)
    if not start or not end:
        raise LeakageError(f"the kit's FET models hold no subcircuit sky130_fd_pr__{device}")
    bins, current = [], None
    for line in text[start.end():end.start()].splitlines():
        words = line.split()
        if words[:1] == [".model"] and len(words) >= 3:
            current = {}
            bins.append((words[2].lower(), current))
        elif current is not None and line.startswith("+"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                current[key.lower()] = value
        elif line.strip() and not line.startswith("*"):
            current = None
    return bins


def number(parameters: dict[str, str], key: str, default: float | None = None) -> float:
    if key not in parameters:
        if default is None:
            raise LeakageError(f"the model bin gives no {key}")
        return default
    try:
        return float(parameters[key])
    except ValueError:
        raise LeakageError(f"{key} = {parameters[key]} is not a plain number") from None


def card(text: str, device: str, w: float, l: float) -> Card:
    """The bin that holds W and L in um, as ngspice picks it."""
    def within(value: float, low: str, high: str) -> bool:
        return number(parameters, low) * (1 - 1e-9) <= value * 1e-6 <= number(parameters, high) * (1 + 1e-9)

    for kind, parameters in model_bins(text, device):
        if within(l, "lmin", "lmax") and within(w, "wmin", "wmax"):
            if "jsd" in parameters or "jswd" in parameters or number(parameters, "jswgs", 0.0) != 0:
                raise LeakageError(f"{device} has drain or gate-edge junction terms that the hand sum omits")
            dwc = number(parameters, "dwc", 0.0)
            return Card(polarity=1 if kind == "nmos" else -1, area=number(parameters, "jss"),
                        perimeter=number(parameters, "jsws"), emission=number(parameters, "njs", 1.0),
                        exponent=number(parameters, "xtis", 3.0), tnom=number(parameters, "tnom"),
                        dwj=number(parameters, "dwj", dwc))
    raise LeakageError(f"no bin of {device} holds W {w} um, L {l} um")


class Kit:
    """The kit's FET cards, read once, with the bin of each size picked on demand."""

    def __init__(self, text: str | None = None):
        if text is None:
            path = spice.kit_folder() / "continuous" / "models_fet.spice"
            if not path.is_file():
                raise LeakageError(f"{path} does not exist")
            text = path.read_text()
        self.text, self.cards = text, {}

    def card(self, device: str, w: float, l: float) -> Card:
        if (device, w, l) not in self.cards:
            self.cards[(device, w, l)] = card(self.text, device, w, l)
        return self.cards[(device, w, l)]


# HAND SUMS

def gap(kelvin: float) -> float:
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def saturation_factor(junction: Card, celsius: float) -> float:
    """Growth of the saturation densities from the card's tnom, as BSIM4 takes it with tempmod 0."""
    temp, nominal = celsius + KELVIN, junction.tnom + KELVIN
    exponent = gap(nominal) / (BOLTZMANN * nominal) - gap(temp) / (BOLTZMANN * temp)
    return math.exp((exponent + junction.exponent * math.log(temp / nominal)) / junction.emission)


def junction_current(junction: Card, celsius: float, area: float, perimeter: float, w: float,
                     reverse: float, gmin: float = GMIN) -> float:
    """Magnitude of one reverse-biased junction's current in A; area in um2, perimeter and W in um.

    The card's perimeter excludes the gate edge, and the simulator's gmin sits across the junction.
    """
    edge = 0.0 if perimeter <= 0 else max(perimeter - (w - 2 * junction.dwj * 1e6), 0.0)
    if area <= 0 and edge <= 0:
        saturation = BARE
    else:
        saturation = saturation_factor(junction, celsius) * (area * 1e-12 * junction.area + edge * 1e-6 * junction.perimeter)
    thermal = BOLTZMANN * (celsius + KELVIN) * junction.emission
    return saturation * -math.expm1(-reverse / thermal) + gmin * reverse


def geometry(line: str) -> dict[str, float]:
    """W, L and drain and source geometry of a device line, in um and um2."""
    found = dict(re.findall(r"\b(W|L|ad|as|pd|ps)=(\S+)", line))
    try:
        return {key: float(found.get(key, 0.0)) for key in ("W", "L", "ad", "as", "pd", "ps")}
    except ValueError:
        raise LeakageError(f"unreadable geometry in {line!r}") from None


# DEVICES ON THE OUTPUT DRAIN


@dataclass(frozen=True)
class Terminal:
    instance: str
    device: str
    terminal: str  # "d" or "s"
    w: float
    l: float
    area: float
    perimeter: float

    def vector(self, side: str) -> str:
        return f"@m.xdut.{side}.{self.instance.lower()}.msky130_fd_pr__{self.device}[ib{self.terminal}]"


def node_terminals(netlist: str, node: str = NODE) -> list[Terminal]:
    """Every kit device's drain or source on a node of splitter_side."""
    start = netlist.find(".subckt splitter_side ")
    end = netlist.find(".ends splitter_side", start)
    if start < 0 or end < 0:
        raise LeakageError("the netlist holds no splitter_side")
    found = []
    for line in netlist[start:end].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sky130_fd_pr__"):
            continue
        device, size = words[5].removeprefix("sky130_fd_pr__"), geometry(line)
        for terminal, place in (("d", 1), ("s", 3)):
            if words[place] == node:
                found.append(Terminal(words[0], device, terminal, size["W"], size["L"],
                                      size[f"a{terminal}"], size[f"p{terminal}"]))
    if not found:
        raise LeakageError(f"no device of splitter_side has a terminal on {node}")
    return found


def hand_drain(terminals: list[Terminal], kit: Kit, celsius: float, reverse: float) -> float:
    """Leakage into the output drain by the card, A, with every junction reverse-biased by the same voltage."""
    total = 0.0
    for item in terminals:
        junction = kit.card(item.device, item.w, item.l)
        total += -junction.polarity * junction_current(junction, celsius, item.area, item.perimeter, item.w, reverse)
    return total


# SIDE-PATH RUNS

@dataclass(frozen=True)
class PathPoint:
    code: int
    current: float  # A into each side
    side_b: float  # A out of side B
    vgs: float  # V, the mirror's gate over its source
    drain_a: float  # A of junction leakage into oa
    drain_b: float  # A into ob
    reverse_a: float  # V, vdd over oa
    reverse_b: float


def path_deck(run: side_path.Run, terminals: list[Terminal]) -> str:
    """The side-path bench with the output drains' junction currents and the mirror's Vgs printed."""
    lines = side_path.deck(run).splitlines()
    sweep = [k for k, line in enumerate(lines) if line.startswith("dc VINPUT")]
    end = [k for k, line in enumerate(lines) if line == ".endc"]
    if len(sweep) != 1 or len(end) != 1:
        raise LeakageError("the side-path deck holds no single sweep and control end")
    vectors = [item.vector(side) for side in ("xa", "xb") for item in terminals]
    extra = []
    for name, side in (("a", "xa"), ("b", "xb")):
        parts = []
        for k, item in enumerate(terminals):
            extra.append(f"let junction_{name}{k} = {item.vector(side)}")
            # BSIM4 reports a junction current in the device's own polarity.
            parts.append(f"{junction_polarity(item.device):+d} * junction_{name}{k}")
        extra.append(f"let drain_{name} = {' '.join(parts)}")
    for point in range(len(CODES) * 2):
        extra += [f"let value = v(g)[{point}] - v(cs)[{point}]", "echo mirror_vgs = $&value",
                  f"let value = drain_a[{point}]", "echo drain_a = $&value",
                  f"let value = drain_b[{point}]", "echo drain_b = $&value",
                  f"let value = v(vdd)[{point}] - v(oa)[{point}]", "echo reverse_a = $&value",
                  f"let value = v(vdd)[{point}] - v(ob)[{point}]", "echo reverse_b = $&value"]
    lines = lines[:sweep[0]] + ["save all " + " ".join(vectors)] + lines[sweep[0]:end[0]] + extra + lines[end[0]:]
    return "\n".join(lines) + "\n"


def junction_polarity(device: str) -> int:
    """+1 for nmos, -1 for pmos: the sign that turns BSIM4's ibd into the current into the drain's node."""
    return -1 if device.startswith("pfet") else 1


def path_points(text: str, currents: tuple[float, float]) -> list[PathPoint]:
    """The bench's four points with the extra figures; a missing, extra or garbled figure fails."""
    try:
        base = side_path.points(text, currents)
        found = spice.figures(text)
    except (side_path.PathError, spice.SpiceError) as error:
        raise LeakageError(str(error)) from None
    names = ("mirror_vgs", "drain_a", "drain_b", "reverse_a", "reverse_b")
    columns = [found.get(name, []) for name in names]
    if any(len(column) != len(base) for column in columns):
        raise LeakageError(f"the log holds {', '.join(str(len(column)) for column in columns)} values of "
                           f"{', '.join(names)}, not {len(base)} each")
    return [PathPoint(point.code, point.current, point.side_b * PICO, *(column[k] for column in columns))
            for k, point in enumerate(base)]


def path_folder(work: Path, case: str, currents: tuple[float, float]) -> Path:
    return work / "side_path" / case / "_".join(f"{current / 1e-9:g}nA" for current in currents)


def run_path(case: str, currents: tuple[float, float], terminals: list[Terminal], work: Path) -> list[PathPoint]:
    corner, celsius = CASES[case]
    run = side_path.Run(corner, celsius, currents=currents)
    folder = path_folder(work, case, currents)
    spice.run(path_deck(run, terminals), folder)
    return path_points(read_log(folder), currents)


def read_log(folder: Path) -> str:
    path = folder / "run.log"
    if not path.is_file():
        raise LeakageError(f"{path} does not exist")
    return path.read_text()


# JUNCTION BENCH

@dataclass(frozen=True)
class Element:
    """A device of the junction bench whose drain and source are held at one potential, so no
    channel current flows and each terminal carries its own junction's current."""

    name: str
    device: str
    w: float
    l: float
    shared: bool
    level: float  # V
    both: bool = False  # both strips count, as on a balancing dummy

    @property
    def bulk(self) -> str:
        return "vss" if self.device.startswith("nfet") else "vdd"

    def line(self) -> str:
        gate = "vdd" if self.both else f"s_{self.name}"
        return device_line(self.name.upper(), f"d_{self.name}", gate, f"s_{self.name}", self.bulk,
                           self.device, self.w, self.l) + junctions(self.w, self.shared)

    def reverse(self, vdd: float) -> float:
        return vdd - self.level if self.bulk == "vdd" else self.level

    def hand(self, kit: Kit, celsius: float, vdd: float, gmin: float = GMIN) -> float:
        """Current into the node by the card, A, from one strip or both."""
        junction = kit.card(self.device, self.w, self.l)
        size = geometry(junctions(self.w, self.shared))
        one = junction_current(junction, celsius, size["ad"], size["pd"], self.w, self.reverse(vdd), gmin)
        return -junction.polarity * one * (2 if self.both else 1)


def elements(level_oa: float, widths: dict[str, float]) -> list[Element]:
    """A unit and a switch of the output drain, the output stage's junctions and the balancing dummies."""
    drain = side_path.MIRROR_DRAIN
    found = [Element("unit", UNIT_DEVICE, 1.0, 8.0, True, level_oa),
             Element("switch", UNIT_DEVICE, 0.42, 1.0, False, level_oa)]
    for name, (device, w, l, node) in STAGE.items():
        found.append(Element(name, device, w, l, False, level_oa if node == "oa" else drain))
    found += [Element(name, BALANCE, w, MIN_LENGTH, False, drain, both=True) for name, w in widths.items()]
    if widths:
        device, w, l, _ = STAGE["mirror_in"]
        found.append(Element("dummy_n", device, w, l, False, level_oa))
        device, w, l, _ = STAGE["cascode_source"]
        found.append(Element("dummy_p", device, w, l, False, drain))
        found += [Element(f"dummy_p_{round(100 * factor)}", device, snap(w * factor), l, False, drain)
                  for factor in SPREAD]
    return found


def junction_deck(case: str, items: list[Element]) -> str:
    corner, celsius = CASES[case]
    lines = [f"* junction leakage at {corner.name}, {celsius:g} C", spice.kit_corner(corner.process, corner.passives),
             f".temp {celsius:g}", f".option gmin={GMIN:g} abstol=1e-17 reltol=1e-4",
             f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0"]
    for item in items:
        lines += [f"VD_{item.name} d_{item.name} 0 {item.level:.6f}",
                  f"VS_{item.name} s_{item.name} 0 {item.level:.6f}", item.line()]
    lines += [".control", "op"]
    for item in items:
        lines += [f"echo {item.name}_drain = $&i(VD_{item.name})", f"echo {item.name}_source = $&i(VS_{item.name})",
                  f"let value = @m.x{item.name}.msky130_fd_pr__{item.device}[ibd]",
                  f"echo {item.name}_ibd = $&value",
                  f"let value = @m.x{item.name}.msky130_fd_pr__{item.device}[ibs]",
                  f"echo {item.name}_ibs = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Measured:
    terminal: float  # A into the node through the voltage sources
    model: float  # A into the node from BSIM4's ibd, and ibs where both strips count
    hand: float  # A into the node by the card


def junction_figures(text: str, items: list[Element], kit: Kit, celsius: float, vdd: float) -> dict[str, Measured]:
    """Each element's current into its node by terminal, by the model's own figure and by hand.

    A missing or repeated figure fails, and so does any disagreement of the three beyond the tolerance.
    """
    try:
        found = spice.figures(text)
    except spice.SpiceError as error:
        raise LeakageError(str(error)) from None
    result = {}
    for item in items:
        values = [found.get(f"{item.name.lower()}_{kind}", []) for kind in ("drain", "source", "ibd", "ibs")]
        if any(len(column) != 1 for column in values):
            raise LeakageError(f"the junction log holds no single drain, source, ibd and ibs of {item.name}")
        drain, source, ibd, ibs = (column[0] for column in values)
        polarity = junction_polarity(item.device)
        measured = Measured(drain + source if item.both else drain,
                            polarity * (ibd + ibs) if item.both else polarity * ibd, item.hand(kit, celsius, vdd))
        for label, value, floor in (("terminal", measured.terminal, TERMINAL_RESOLUTION), ("model", measured.model, 0.0)):
            if not agrees(value, measured.hand, floor=floor):
                raise LeakageError(f"{item.name}: {label} current {value:.5g} A against {measured.hand:.5g} A by the card")
        result[item.name] = measured
    return result


def agrees(value: float, hand: float, tolerance: float = HAND_TOLERANCE, floor: float = 0.0) -> bool:
    """Within the relative tolerance of the hand value, or within an absolute floor of it."""
    if not math.isfinite(value) or hand == 0:
        return False
    return abs(value - hand) <= max(tolerance * abs(hand), floor)


def run_junctions(case: str, items: list[Element], kit: Kit, work: Path) -> dict[str, Measured]:
    corner, celsius = CASES[case]
    folder = work / "junctions" / case
    spice.run(junction_deck(case, items), folder)
    return junction_figures(read_log(folder), items, kit, celsius, corner.vdd)


# BALANCING

def balance_width(target: float, kit: Kit, celsius: float, vdd: float) -> float:
    """Width of a balancing dummy whose two strips leak the target in A at the temperature, on the grid.

    The gmin shunt is left out, because it is a simulator element and not a junction.
    """
    def leak(w: float) -> float:
        dummy = Element("balance", BALANCE, w, MIN_LENGTH, False, side_path.MIRROR_DRAIN, both=True)
        return dummy.hand(kit, celsius, vdd, 0.0)

    first, second = leak(1.0), leak(2.0)
    slope = second - first
    if not target > 0 or slope <= 0:
        raise LeakageError(f"no dummy leaks {target:.4g} A")
    width = snap(1.0 + (target - first) / slope)
    if width < rule("difftap.2"):
        raise LeakageError(f"a balance of {target:.4g} A needs W {width} um, under the minimum")
    return width


def balancing_widths(stage: dict[str, float], kit: Kit) -> dict[str, float]:
    """Dummy widths from the stage's hand currents at the sizing case.

    Each n+ drain alone gets a dummy of its own leakage. The chosen pair also gives ob the cascode's source and
    takes the cascode's drain off out, so oa and ob match and out nets to zero.
    """
    corner, celsius = CASES[SIZING_CASE]
    plan = balance_width(-stage["mirror_out"], kit, celsius, corner.vdd)
    out = balance_width(-stage["mirror_out"] - stage["cascode_drain"], kit, celsius, corner.vdd)
    mi = balance_width(-stage["mirror_in"] + stage["cascode_source"], kit, celsius, corner.vdd)
    widths = {"plan": plan, "balance_out": out, "balance_mi": mi}
    for factor in SPREAD:
        tag = f"{round(100 * factor)}"
        widths[f"balance_out_{tag}"] = snap(out * factor)
        widths[f"balance_mi_{tag}"] = snap(mi * factor)
    return widths


# extra junctions by node: oa, out and mi
VARIANTS = {
    "none": ((), (), ()),
    "each n+ drain alone": ((), ("plan",), ("plan",)),
    "chosen": ((), ("balance_out",), ("balance_mi",)),
    "chosen, -20%": ((), ("balance_out_80",), ("balance_mi_80",)),
    "chosen, +20%": ((), ("balance_out_120",), ("balance_mi_120",)),
    "like for like": (("dummy_n",), ("balance_out",), ("dummy_p",)),
    "like for like, -20%": (("dummy_n",), ("balance_out_80",), ("dummy_p",)),
    "like for like, +20%": (("dummy_n",), ("balance_out_120",), ("dummy_p",)),
    "p+ copies on mi": ((), (), ("dummy_p", "dummy_p")),
    "p+ copies on mi, -20%": ((), (), ("dummy_p_80", "dummy_p_80")),
    "p+ copies on mi, +20%": ((), (), ("dummy_p_120", "dummy_p_120")),
}
SHOWN = {"ff_hot": tuple(VARIANTS), "tt_85C": ("chosen", "like for like", "p+ copies on mi"),
         "ss_cold": ("chosen", "like for like", "p+ copies on mi")}
JUDGED = ("ff_hot", "tt_85C")  # the limits hold at 85 C


@dataclass(frozen=True)
class Net:
    code: int
    drain_a: float  # A into oa, splitter and cascode source
    drain_b: float  # A into ob, splitter, mirror input and its balance
    out: float  # A into out from its own junctions

    @property
    def net(self) -> float:
        """What lands on out: side A's drain and out's own junctions, less side B's drain through the mirror."""
        return self.drain_a + self.out - self.drain_b

    @property
    def mismatch(self) -> float:
        larger = max(abs(self.drain_a), abs(self.drain_b))
        if larger == 0:
            raise LeakageError("both drains leak nothing, so their match is undecided")
        return abs(self.drain_a - self.drain_b) / larger


def net_at_out(point: PathPoint, stage: dict[str, float], variant: tuple[tuple[str, ...], ...]) -> Net:
    oa, out, mi = (sum(stage[name] for name in names) for names in variant)
    return Net(point.code, point.drain_a + stage["cascode_source"] + oa,
               point.drain_b + stage["mirror_in"] + mi,
               stage["cascode_drain"] + stage["mirror_out"] + out)


def worst_net(nets: list[Net]) -> Net:
    if not nets:
        raise LeakageError("no net leakage to judge")
    return max(nets, key=lambda item: abs(item.net))


def worst_match(nets: list[Net]) -> Net:
    if not nets:
        raise LeakageError("no drains to match")
    return max(nets, key=lambda item: item.mismatch)


def passes(nets: list[Net]) -> bool:
    """Both limits at the worst code."""
    return abs(worst_net(nets).net) < NET_LIMIT and worst_match(nets).mismatch <= MATCH_LIMIT


# MIRROR FLOOR

GATES = (0.0, side_path.MIRROR_SOURCE)  # V, the gate at vss and at the common source
QUOTED_DRAIN = 0.3  # V


def floor_deck(case: str) -> str:
    corner, celsius = CASES[case]
    drain, source = side_path.MIRROR_DRAIN, side_path.MIRROR_SOURCE
    low, high = GATES
    lines = [f"* zero-drive current of side B's mirror at {corner.name}, {celsius:g} C",
             spice.kit_corner(corner.process, corner.passives), f".temp {celsius:g}",
             f".option gmin={GMIN:g} abstol=1e-17 reltol=1e-4", "VSS vss 0 0",
             f"VCS cs 0 {source:g}", f"VMI mi 0 {drain:g}", f"VMO mo 0 {drain:g}", f"VSD sd 0 {drain:g}",
             "VG g 0 0", side_path.mirror_spice(), "Xmirror mi mo g cs vss side_mirror",
             device_line("SINGLE", "sd", "g", "cs", "vss", "nfet_01v8_lvt", *SINGLE),
             "* the single device with its source and gate at vss",
             f"VQD qd 0 {QUOTED_DRAIN:g}", device_line("QUOTED", "qd", "vss", "vss", "vss", "nfet_01v8_lvt", *SINGLE),
             ".control", f"dc VG {low:g} {high:g} {high - low:g}"]
    for point in range(len(GATES)):
        lines += [f"let value = -i(VMI)[{point}]", "echo string_a = $&value",
                  f"let value = -i(VSD)[{point}]", "echo single_a = $&value"]
    lines += ["let value = -i(VQD)[0]", "echo quoted_a = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Floor:
    string: dict[float, float]  # A into one string's drain, by Vgs
    single: dict[float, float]
    quoted: float  # A, the single device with its source at vss


def floor_figures(text: str) -> Floor:
    try:
        found = spice.figures(text)
    except spice.SpiceError as error:
        raise LeakageError(str(error)) from None
    columns = [found.get(name, []) for name in ("string_a", "single_a")]
    quoted = found.get("quoted_a", [])
    if any(len(column) != len(GATES) for column in columns) or len(quoted) != 1:
        raise LeakageError(f"the floor log holds {', '.join(str(len(column)) for column in [*columns, quoted])} "
                           f"currents, not {len(GATES)}, {len(GATES)} and 1")
    if any(not value > 0 for column in [*columns, quoted] for value in column):
        raise LeakageError("a zero-drive current is not positive")
    vgs = [gate - side_path.MIRROR_SOURCE for gate in GATES]
    return Floor(*(dict(zip(vgs, column)) for column in columns), quoted[0])


def run_floor(case: str, work: Path) -> Floor:
    folder = work / "floor" / case
    spice.run(floor_deck(case), folder)
    return floor_figures(read_log(folder))


def code15(points: list[PathPoint], current: float) -> PathPoint:
    found = [point for point in points if point.code == CODES[-1] and math.isclose(point.current, current)]
    if len(found) != 1:
        raise LeakageError(f"no single code-15 point at {current:.3g} A")
    return found[0]


def gate_below(point: PathPoint, floor: Floor) -> bool:
    """Whether the mirror's gate sits under its source; the ratio to the zero-drive current must agree."""
    ratio = point.side_b / floor.string[0.0]
    below = point.vgs < 0
    if below != (ratio < 1):
        raise LeakageError(f"Vgs {point.vgs * 1000:.1f} mV with {ratio:.3g} times the zero-drive current is undecided")
    return below


# DOCUMENT

def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def pa(value: float, digits: int = 3) -> str:
    return f"{value / PICO:+.{digits}f}"


def document(found: dict) -> str:
    kit, widths, stage_hot = found["kit"], found["widths"], found["junctions"][SIZING_CASE]
    drains, floors, paths = found["drains"], found["floors"], found["paths"]
    gm, ideal = side_path.OTA_GM, side_path.ideal(CODES[-1])
    lines = [".. Generated by `make study-side-leakage` from studies/side_leakage.py; do not edit.", "",
             "Leakage at the output and side B's mirror floor", "=" * 47, "",
             "Side A's output drain (oa) sources its junction leakage into out directly, while side B's (ob) "
             "is turned by the nfet mirror and sunk from out, so the two cancel only as far as they match. "
             "The output stage adds n+ drains on out and on the mirror's input and the p+ junctions of side A's "
             "pfet cascode. We measured each junction on the kit's models at nominal devices and balanced the "
             "n+ drains with p+ dummies in the well at vdd.", "",
             "Every figure here comes from `make study-side-leakage`, which ran the side-path bench at the cases "
             "below with the output drains' junction currents read from BSIM4's ibd and ibs, a junction bench "
             "whose devices have drain and source held at one potential (so each terminal carries its own "
             "junction's current), and a bench of the mirror stand-in alone. The script stops if a terminal "
             "current or a model figure differs from the card's hand value by more than "
             f"{HAND_TOLERANCE:.0%}. The bench sources, the gate amplifier EGATE and the copy FMI are ideal.", "",
             "Junctions at 85 C", "-----------------", "",
             f"The card gives the same junction densities at every process corner. At {CASES[SIZING_CASE][1]:g} C "
             "they come to the values below (BSIM4's growth from tnom with njs and xtis). The perimeter leaves "
             "out the gate edge, and the gate-edge term is zero.", ""]
    densities = []
    for label, device in (("n+ (nfet_01v8_lvt)", "nfet_01v8_lvt"), ("p+ (pfet_01v8_lvt)", "pfet_01v8_lvt")):
        junction = kit.card(device, 1.0, 20.0)
        factor = saturation_factor(junction, CASES[SIZING_CASE][1])
        densities.append([label, f"{junction.area * factor:.4g}", f"{junction.perimeter * factor * 1e6:.4g}",
                          f"{junction.emission:g}", f"{junction.exponent:g}"])
    lines += table(["junction", "area (pA/um2)", "perimeter (pA/um)", "njs", "xtis"], densities)
    n_card, p_card = kit.card("nfet_01v8_lvt", 1.0, 20.0), kit.card("pfet_01v8_lvt", 1.0, 20.0)
    ratio = {celsius: n_card.area * saturation_factor(n_card, celsius) / (p_card.area * saturation_factor(p_card, celsius))
             for celsius in (27.0, CASES[SIZING_CASE][1])}
    fall = saturation_factor(n_card, CASES[SIZING_CASE][1]) / saturation_factor(n_card, 27.0)
    lines += [f"The n+ area density is {ratio[CASES[SIZING_CASE][1]]:.0f} times the p+ one at 85 C and "
              f"{ratio[27.0]:.0f} times at 27 C, and the n+ card falls by a factor of {fall:.0f} from 85 C to 27 C.", ""]
    lines += ["Each junction at ff_hot (1.98 V) as the junction bench measured it, by the holding source's "
              "current and by BSIM4's ibd (signed by the device's polarity), beside the card's value. A positive "
              "current flows into the node. The gmin shunt of 1e-17 S is included and is under 0.02 fA a "
              "junction. The sums below use the ibd figures, because a source's current is good only to a few "
              "aA, which matters at ss_cold.", ""]
    rows = []
    names = {"unit": "oa, ob", "switch": "oa, ob", "mirror_out": "out", "mirror_in": "mi (ob)",
             "cascode_drain": "out", "cascode_source": "oa", "plan": "out or mi", "balance_out": "out",
             "balance_mi": "mi (ob)"}
    for name, place in names.items():
        item = next(element for element in found["elements"] if element.name == name)
        measured = stage_hot[name]
        size = geometry(junctions(item.w, item.shared))
        strips = 2 if item.both else 1
        rows.append([name.replace("_", " "), place, f"{item.device} W {item.w:g} L {item.l:g}",
                     f"{strips * size['ad']:.4g}", f"{strips * size['pd']:.4g}",
                     pa(measured.terminal, 4), pa(measured.model, 4), pa(measured.hand, 4)])
    lines += table(["junction", "node", "device", "area (um2)", "perimeter (um)", "terminal (pA)", "ibd (pA)",
                    "card (pA)"], rows)
    switch_count = sum(1 for item in found["terminals"] if item.instance.upper().startswith("XSW"))
    unit_count = len(found["terminals"]) - switch_count
    lines += [f"Each output drain holds the drains of section 3's {unit_count} fixed output units (shared strips) "
              f"and of its {switch_count} output steering switches (end strips), whatever the code. The mirror "
              "stand-in of the side-path bench has no junction geometry, and ngspice then gives each of its "
              f"junctions a fixed {BARE / PICO * 1000:.0f} fA, so the n+ drains above are the minimum end strip "
              "(W 0.42 um) as a drawn mirror would have them.", "",
              "Output drains", "-------------", "",
              "The side-path bench at nominal devices, both sides held at r4, with the I_cm of the trim "
              "(2.1 nA) at rest. The card's value uses each point's reverse bias.", ""]
    rows = []
    for case in LEAKAGE_CASES:
        for point in drains[case]:
            difference = point.drain_a - point.drain_b
            rows.append([case, str(point.code), pa(point.drain_a, 4), pa(point.drain_b, 4), pa(difference, 5),
                         pa(found["hand_drains"][(case, point.code)], 4)])
    lines += table(["case", "code", "into oa (pA)", "into ob (pA)", "difference (pA)", "card, each (pA)"], rows)
    lines += ["The two sides are drawn alike and held at one potential, so at nominal devices their drains "
              "leak alike. The kit's mismatch model has no term in the junction densities, so mismatch samples "
              "will not show a difference either. A 5% difference of these drains would be about "
              f"{0.05 * abs(drains[SIZING_CASE][0].drain_a) / PICO * 1000:.0f} fA at ff_hot.", "",
              "Balancing", "---------", "",
              "A balancing junction is an off pfet_01v8_lvt dummy of L 0.35 um whose two end strips sit on the "
              "node, with its gate and well at vdd, drawn as a MosFinger. Its width is set by the card for equal "
              f"leakage at {CASES[SIZING_CASE][1]:g} C and snapped to the grid.", "",
              "- Each n+ drain alone, as the plan sizes it (section Output stage), needs "
              f"W {widths['plan']:g} um on out and on mi.",
              f"- The chosen pair also takes the cascode's drain off out (W {widths['balance_out']:g} um) and "
              f"gives mi the cascode's source that oa carries (W {widths['balance_mi']:g} um), so oa and ob match "
              "and out nets to zero.",
              "- Like for like, oa gets an n+ dummy of the mirror input's drain and mi a p+ dummy of the "
              "cascode's source, so both drains carry the same junctions whatever the cards do, and out keeps "
              f"the chosen balance (W {widths['balance_out']:g} um).",
              "- P+ copies on mi leave the n+ drains alone and give mi two copies of the cascode's junctions.", "",
              "At out the two n+ drains cancel each other, because the input's leakage is taken from side B's "
              "current before the mirror turns it. Balancing them leaves the net unchanged, and what is left "
              "without balance is the cascode's two p+ junctions. Only the p+ copies cancel it with the same "
              "card, and the n+ drains then stay unbalanced on mi.", ""]
    plan_area = 2 * geometry(junctions(widths["plan"], False))["ad"]
    n_area = geometry(junctions(STAGE["mirror_out"][1], False))["ad"]
    share = perimeter_share(widths["plan"], kit)
    lines += [f"The dummy for one n+ drain has {plan_area:.3g} um2 of p+ area, {plan_area / n_area:.0f} times the "
              f"n+ drain's {n_area:.4g} um2 and not the plan's 130 times, because the p+ card's perimeter term carries "
              f"{share:.0%} of the dummy's current. A square p+ diffusion of 130 times the n+ area would leak "
              f"{square_leak(130 * n_area, kit) / -stage_hot['mirror_out'].hand:.1f} times the n+ drain.", "",
              "Net leakage into out and the match of oa and ob with the stage's junctions on them, each the "
              "worse of codes 0 and 15. The splitter's drains alone match exactly, as above. The limits are "
              f"{NET_LIMIT / PICO:g} pA and {MATCH_LIMIT:.0%}. The offset column is the net times D(15) = "
              f"{ideal:.0f} over {gm * 1e9:g} nA/V.", ""]
    rows = []
    for case in LEAKAGE_CASES:
        for variant in SHOWN[case]:
            nets = found["nets"][(case, variant)]
            worst, match = worst_net(nets), worst_match(nets)
            verdict = ("pass" if passes(nets) else "fail") if case in JUDGED else "not judged"
            rows.append([case, variant, pa(worst.net, 4), f"{worst.net * ideal / gm * 1000:+.1f}",
                         f"{100 * match.mismatch:.1f}", f"{abs(match.drain_a - match.drain_b) / PICO * 1000:.1f}",
                         verdict])
    lines += table(["case", "balancing", "net into out (pA)", "offset (mV)", "oa and ob apart (%)",
                    "oa and ob apart (fA)", "verdict"], rows)
    low, high = (stage_hot[f"balance_mi_{round(100 * factor)}"].model / stage_hot["balance_mi"].model - 1
                 for factor in SPREAD)
    band = MATCH_LIMIT * abs(found["nets"][(SIZING_CASE, "chosen")][0].drain_a)
    lines += ["Every balance is sized at 85 C. The n+ and p+ cards grow at different rates with temperature, "
              "but the leakage falls by hundreds of times from 85 C to 27 C, so the residual stays small away "
              "from 85 C. At tt 85 C the figures are those of ff_hot, because the card does not change with the "
              "process corner. At ss_cold the junctions leak a few aA, so the limits are judged at 85 C only.", "",
              f"A dummy's width 20% off changes its current by {100 * low:+.0f}% and {100 * high:+.0f}%, "
              "because its perimeter does not scale in full. With the chosen pair, mi's dummy then moves ob by "
              f"about {abs(low) * stage_hot['balance_mi'].model / PICO * 1000:.0f} fA against a 5% band of "
              f"{band / PICO * 1000:.0f} fA, and the two dummies move out by the difference of their changes. "
              "Like for like keeps the drains matched, and out's dummy alone moves the net. The p+ copies move "
              "it by their own change, and no set passes both limits with its dummies 20% off.", "",
              "Side B's mirror floor", "---------------------", "",
              "Side B's code-15 current out of the side-path bench at rest (I_cm) and at the negative peak of a "
              "400 mVpp input (I_cm - 0.5 nA), the stand-in mirror's Vgs there, and the current of one stand-in "
              "string (two nfet_01v8_lvt of W 0.42 um, L 20 um) and of a single device of W 1 um, L 20 um with "
              f"the source at {side_path.MIRROR_SOURCE:g} V, the drain at {side_path.MIRROR_DRAIN:g} V and the "
              "gate at the source (Vgs = 0) or at vss (Vgs = -0.2 V). Each ratio is side B's current over the "
              "device's at Vgs = 0.", ""]
    rows = []
    for candidate, current in CANDIDATES.items():
        for case in FLOOR_CASES:
            floor = floors[case]
            for label, level in (("rest", current), ("peak", current - PEAK)):
                point = code15(paths[(case, current)], level)
                below = gate_below(point, floor)
                rows.append([f"{candidate}, {case}", label, f"{point.side_b / PICO:.3f}",
                             f"{point.vgs * 1000:+.1f}", f"{floor.string[0.0] / PICO:.3f}",
                             f"{floor.string[-side_path.MIRROR_SOURCE] / PICO:.4f}",
                             f"{floor.single[0.0] / PICO:.3f}", f"{point.side_b / floor.string[0.0]:.1f}",
                             f"{point.side_b / floor.single[0.0]:.1f}", "yes" if below else "no"])
    lines += table(["candidate, case", "point", "side B (pA)", "mirror Vgs (mV)", "string, Vgs 0 (pA)",
                    "string, Vgs -0.2 V (pA)", "W 1 L 20, Vgs 0 (pA)", "ratio, string", "ratio, W 1 L 20",
                    "gate below source"], rows)
    hot = stage_hot["mirror_in"].hand
    ratios = [(point.side_b / floors[case].string[0.0], candidate, case, label)
              for candidate, current in CANDIDATES.items() for case in FLOOR_CASES
              for label, point in (("rest", code15(paths[(case, current)], current)),
                                   ("peak", code15(paths[(case, current)], current - PEAK)))]
    least = min(ratios)
    below = [row for row in rows if row[-1] == "yes"]
    rest = code15(paths[("tt_85C", CANDIDATES["trim"])], CANDIDATES["trim"])
    lines += [(f"The gate sits under its source in {len(below)} of the {len(rows)} cases. " if below else
               "In every case the gate sits above its source. ") +
              f"The least ratio is {least[0]:.1f} ({least[1]}, {least[2]}, {least[3]}).", "",
              "The zero-drive currents include the stand-in's bare drain junction, which ngspice fixes at "
              f"{BARE / PICO * 1000:.0f} fA. With its source and gate at vss and its drain at {QUOTED_DRAIN:g} V, "
              f"the single device carries {floors['tt_85C'].quoted / PICO:.2f} pA at tt 85 C, beside the plan's "
              "0.92 pA (section Offset and matching), so the raised source alone takes its zero-drive current down "
              f"{floors['tt_85C'].quoted / floors['tt_85C'].single[0.0]:.1f} times.", "",
              f"Side B's code-15 current at rest at tt 85 C is {rest.side_b / PICO:.2f} pA against I_cm / D(15) = "
              f"{CANDIDATES['trim'] / ideal / PICO:.2f} pA, and {rest.drain_b / PICO:.2f} pA of it is its own "
              "drain's junctions. A drawn n+ drain on the mirror's input would take "
              f"{-hot / PICO:.2f} pA at 85 C out of that current before the mirror sees it, so its balance "
              "matters for the floor as well as for out.", "",
              "Not run", "-------", "",
              "- Mismatch samples, since the card's junction densities carry no mismatch.",
              "- Runs without the drain areas, or with the inputs at zero, as other ways to the leakage. A "
              "junction without geometry is not a junction-free one in ngspice, as above.",
              "- The drawn output stage, which does not exist yet. Its junctions are the stand-ins above.",
              "- The temp bench at code 15 and an operating point of the whole integrator with inp at 0.8 V and "
              "plus and minus 200 mV, which the third design review asks for in case T1 on top of these runs.", ""]
    return "\n".join(lines)


def perimeter_share(w: float, kit: Kit) -> float:
    """Share of a balancing dummy's junction current that its perimeter carries at the sizing case."""
    junction = kit.card(BALANCE, w, MIN_LENGTH)
    size = geometry(junctions(w, False))
    edge = size["pd"] - (w - 2 * junction.dwj * 1e6)
    return edge * 1e-6 * junction.perimeter / (edge * 1e-6 * junction.perimeter + size["ad"] * 1e-12 * junction.area)


def square_leak(area: float, kit: Kit) -> float:
    """Junction current in A of a square p+ diffusion of the area in um2 at the sizing case."""
    side = math.sqrt(area)
    junction = kit.card(BALANCE, 1.0, 20.0)
    corner, celsius = CASES[SIZING_CASE]
    return junction_current(junction, celsius, area, 4 * side, 0.0, corner.vdd - side_path.MIRROR_DRAIN, 0.0)


# MAIN

def check_drains(case: str, point: PathPoint, terminals: list[Terminal], kit: Kit) -> None:
    celsius = CASES[case][1]
    for side, value, reverse in (("oa", point.drain_a, point.reverse_a), ("ob", point.drain_b, point.reverse_b)):
        hand = hand_drain(terminals, kit, celsius, reverse)
        if not agrees(value, hand):
            raise LeakageError(f"{case}, code {point.code}: {value:.5g} A into {side} against {hand:.5g} A by the card")


def study(work: Path, jobs: int) -> dict:
    kit = Kit()
    terminals = node_terminals(SplitterCell().spice())
    runs = {(case, current) for case in FLOOR_CASES for current in CANDIDATES.values()}
    runs |= {(case, CANDIDATES["trim"]) for case in LEAKAGE_CASES}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_path, key[0], (key[1] - PEAK, key[1]), terminals, work) for key in sorted(runs)}
        floor_futures = {case: pool.submit(run_floor, case, work) for case in FLOOR_CASES}
        paths = {key: future.result() for key, future in futures.items()}
        floors = {case: future.result() for case, future in floor_futures.items()}

    # output drains against the card
    for (case, _), points in paths.items():
        for point in points:
            check_drains(case, point, terminals, kit)
    trim = CANDIDATES["trim"]
    drains = {case: [point for point in paths[(case, trim)] if math.isclose(point.current, trim)] for case in LEAKAGE_CASES}
    hand_drains = {(case, point.code): hand_drain(terminals, kit, CASES[case][1], point.reverse_a)
                   for case in LEAKAGE_CASES for point in drains[case]}

    # output stage and balancing
    corner, celsius = CASES[SIZING_CASE]
    level_hot = corner.vdd - drains[SIZING_CASE][-1].reverse_a
    sizing = {item.name: item.hand(kit, celsius, corner.vdd, 0.0) for item in elements(level_hot, {})}
    widths = balancing_widths(sizing, kit)
    measured, items_by_case = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for case in LEAKAGE_CASES:
            level = CASES[case][0].vdd - drains[case][-1].reverse_a
            items_by_case[case] = elements(level, widths)
            futures[case] = pool.submit(run_junctions, case, items_by_case[case], kit, work)
        measured = {case: future.result() for case, future in futures.items()}
    nets = {}
    for case in LEAKAGE_CASES:
        stage = {name: value.model for name, value in measured[case].items()}
        for variant, extra in VARIANTS.items():
            nets[(case, variant)] = [net_at_out(point, stage, extra) for point in drains[case]]
    return {"kit": kit, "terminals": terminals, "paths": paths, "floors": floors, "drains": drains,
            "hand_drains": hand_drains, "widths": widths, "junctions": measured,
            "elements": items_by_case[SIZING_CASE], "nets": nets}


def main() -> None:
    parser = argparse.ArgumentParser(description="Leakage into the output drains and out at 85 C, its balance, "
                                                 "and side B's mirror floor.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()
    found = study(args.work, args.jobs)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(found))


if __name__ == "__main__":
    main()
