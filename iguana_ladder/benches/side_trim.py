import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..blocks.ota import OtaCell
from ..blocks.splitter import SplitterCell
from ..blocks.trim import TrimCell
from ..sizing.ota import OUTPUT_DROP, bias_lines, read_tail_current
from .division import MOVED, START_NODES, bench_lines, read_start
from .side_path import NO_MISMATCH, mirror_lines, mirror_spice

IMS = 0.5e-9  # A, the trim's reference, I_ms of the master-slave loop
COMMON_MODE = 0.8  # V at both inputs
FREQUENCY = 1e-6  # Hz, where gm_eff and Gm are read from a small signal at the inputs
CODES = (0, 15)
CORNER = spice.CORNERS[0]
SLOPES = ("gm_eff_pa", "gm_na")
DC_SOURCES = {"side_a_pa": "i(VOA)", "mirror_pa": "-i(VMO)", "ota_a_pa": "i(VQA)", "ota_b_pa": "i(VQB)",
              "trim_pa": "i(VTO)"}
REMOVED = ("VINPUT", "GA", "GB")  # the side-path inputs, whose place the OTA takes
BIAS_COPIES = ("XTAILCOPY", "XINPUTCOPY", "XDIODECOPY")


# Start nodes of the OTA and its bias, beside the splitter's from the start table, taken from a
# nominal run at the same temperature. Without them a run took half as long again. The trim's
# nodes move with the word, and seeding them made the runs slower.
OTA_NODES = ("cs", "xa", "xb", "ga", "gb", "da", "db", "bm", "nda", "ndb", "noa", "nob", "pa", "pb", "pda", "pdb")
BIAS_NODES = ("vctrl", "vg", "dr", "gr", "vgr", "ims")
EXTRA_NODES = (*BIAS_NODES, *[f"xota.{node}" for node in OTA_NODES])


class TrimError(ValueError):
    pass


# DECK

def trim_bits(cell: TrimCell) -> list[str]:
    """Sign and magnitude bits of the integer nearest the trim word, at vdd or 0; a positive word sources."""
    lines = ["BSIGN sign 0 V = vdd * u(v(tword) - 0.5)"]
    for bit in range(cell.bits):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"BMAG{bit} m{bit} 0 V = vdd * (floor((abs(v(tword)) + 0.5) / {low}) - "
                     f"2 * floor((abs(v(tword)) + 0.5) / {high}))")
    return lines


def trim_instance(cell: TrimCell, out: str) -> str:
    return f"Xtrim vdd vss ims {out} sign {' '.join(f'm{bit}' for bit in range(cell.bits))} {cell.name}"


def ota_bias(ota: OtaCell, tail: float) -> list[str]:
    """The OTA bench's bias without mismatch, its gate buffer renamed off the mirror stand-in's.

    The bias copies stand in for the master-slave loop, which holds Gm whatever the slave's own
    devices do, so their mismatch is switched off.
    """
    lines = []
    for line in bias_lines(ota, tail):
        name = line.split()[0]
        if name == "EGATE":
            line = "EREPLICA" + line[len(name):]
        elif name.upper().startswith(BIAS_COPIES):
            line += NO_MISMATCH
        lines.append(line)
    if sum(line.startswith("EREPLICA ") for line in lines) != 1:
        raise TrimError("the OTA's bias holds no single gate buffer EGATE")
    return lines


def side_lines(drops: dict[str, float]) -> list[str]:
    """The side-path bench around the splitter, less its input sources."""
    lines = bench_lines(drops)
    kept = [line for line in lines if not line.split() or line.split()[0] not in REMOVED]
    if len(lines) - len(kept) != len(REMOVED):
        raise TrimError(f"the side-path bench does not hold {', '.join(REMOVED)} once each")
    return kept


@dataclass(frozen=True)
class Bench:
    """One run: temperature, mismatch sample, tail scale, and the code and trim word of each point."""

    temp: float = CORNER.temp
    seed: int | None = None  # no mismatch when None
    scale: float = 1.0  # on the tail current of the sizing table, and so on the replica's
    words: tuple[tuple[int, int], ...] = ((0, 0), (15, 0))
    slopes: bool = True  # gm_eff and Gm at the first point of each code
    ims: float = IMS
    trim: TrimCell = field(default_factory=TrimCell)

    def __post_init__(self):
        if not self.words or len(set(self.words)) != len(self.words):
            raise TrimError("a run needs one or more points, each code and word once")
        for code, word in self.words:
            if code not in range(16) or abs(word) > self.trim.full_scale:
                raise TrimError(f"code {code} or word {word} is out of range")
        if not 0.5 < self.scale < 2 or self.ims <= 0:
            raise TrimError(f"tail scale {self.scale} or I_ms {self.ims} is out of range")

    @property
    def codes(self) -> tuple[int, ...]:
        """Each code once, in the order of its first point."""
        return tuple(dict.fromkeys(code for code, _ in self.words))


def start_lines(start: dict[str, float] | None) -> list[str]:
    if start is None:
        return []
    missing = [node for node in EXTRA_NODES if node not in start]
    if missing or any(not -0.1 < start[node] < 1.9 for node in EXTRA_NODES):
        raise TrimError(f"the start values lack {', '.join(missing)} or leave the supply")
    return [".param " + " ".join(f"start{k}={start[node]:.6f}" for k, node in enumerate(EXTRA_NODES)),
            *[f".nodeset v({node})={{vdd - start{k}}}" for k, node in enumerate(EXTRA_NODES)]]


def restart(drops: dict[str, float], start: dict[str, float] | None) -> list[str]:
    """A first operating point, its drops printed, and new nodesets from it where the start nodes have moved."""
    lines = ["op", "let moved = 0"]
    for k, node in enumerate(START_NODES):
        lines += [f"let drop{k} = v(vdd) - v({node})", f"let moved = moved + abs(drop{k} - {drops[node]:.6f})"]
    for k, node in enumerate(EXTRA_NODES):
        lines += [f"let start{k} = v(vdd) - v({node})", f"echo start{k} = $&start{k}"]
        if start is not None:
            lines.append(f"let moved = moved + abs(start{k} - {start[node]:.6f})")
    names = [f"drop{k}" for k in range(len(START_NODES))]
    if start is not None:
        names += [f"start{k}" for k in range(len(EXTRA_NODES))]
    return lines + [f"if moved > {MOVED:g}", *[f"  alterparam {name} = $&{name}" for name in names], "  reset", "end"]


def read_start_values(text: str) -> dict[str, float]:
    """Drops below vdd of the extra start nodes at a run's first operating point."""
    try:
        found = spice.figures(text)
    except spice.SpiceError as error:
        raise TrimError(str(error)) from None
    values = [found.get(f"start{k}", []) for k in range(len(EXTRA_NODES))]
    if any(len(value) != 1 for value in values):
        raise TrimError("the log does not print every start value once")
    return {node: value[0] for node, value in zip(EXTRA_NODES, values)}


def deck(bench: Bench, drops: dict[str, float] | None = None, tail: float | None = None,
         start: dict[str, float] | None = None) -> str:
    drops = read_start() if drops is None else drops
    tail = read_tail_current() if tail is None else tail
    ota = OtaCell(quiescent_units=0)
    mismatch = bench.seed is not None
    lines = ["* side path with the slave OTA and the trim",
             spice.kit_corner(CORNER.process, CORNER.passives, mismatch=mismatch)]
    if mismatch:
        lines.append(f".option seed={bench.seed}")
    lines += [f".temp {bench.temp:g}", f".param vdd={CORNER.vdd}",
              SplitterCell().spice() + mirror_spice(), ota.spice().rstrip(), bench.trim.spice().rstrip(),
              *side_lines(drops), *mirror_lines(), "",
              "* OTA inputs about the common mode; oa rises with the step",
              f"VCM cm 0 {COMMON_MODE:g}", "VDIFF diff 0 0 ac 1", "EINA ina cm diff 0 -0.5", "EINB inb cm diff 0 0.5",
              *ota_bias(ota, tail * bench.scale),
              "Xota vdd vss ina inb vctrl vg qa qb ota", "VQA qa sa 0", "VQB qb sb 0", "",
              "* trim from I_ms into side A's input",
              f"IMS vdd ims {bench.ims:g}", "VTRIM tword 0 0", *trim_bits(bench.trim),
              trim_instance(bench.trim, "tout"), "VTO tout sa 0", "",
              *start_lines(start), ".control", *restart(drops, start), ""]

    # Every point of a sweep needs its own operating point, and a second one a step away took
    # gmin stepping at half the points, so the slopes come from a small signal instead. They do
    # not move with the trim word, so each code reads them once.
    read = set()
    for code, word in bench.words:
        lines += [f"alter VWORD = {code}", f"alter VTRIM = {word}", "op"]
        for name, source in DC_SOURCES.items():
            lines += [f"let value = {source} * 1e12", f"echo {name} = $&value"]
        if bench.slopes and code not in read:
            read.add(code)
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "let value = real(i(VOA) + i(VMO)) * 1e12", "echo gm_eff_pa = $&value",
                      "let value = real(i(VQA) - i(VQB)) * 1e9", "echo gm_na = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES

@dataclass(frozen=True)
class Point:
    """A code and word at zero input, currents in pA."""

    code: int
    word: int
    side_a: float  # out of side A into out
    mirror: float  # sunk from out by side B's mirror
    ota_a: float  # OTA outputs into the splitters
    ota_b: float
    trim: float  # into sa, positive when it sources

    @property
    def net(self) -> float:
        return self.side_a - self.mirror


@dataclass(frozen=True)
class Slope:
    gm_eff: float  # pA/V of I(side A) - I(mirror) over the differential input
    gm: float  # nA/V of the OTA's output difference


def offset_mv(net: float, gm_eff: float) -> float:
    """Where out settles over the inputs with the loop closed, 1000 I_net / gm_eff; out is high when side A is."""
    if not gm_eff > 0 or not math.isfinite(net) or not math.isfinite(gm_eff):
        raise TrimError(f"gm_eff of {gm_eff} pA/V or a net current of {net} pA can't give an offset")
    return 1000 * net / gm_eff


@dataclass(frozen=True)
class Result:
    points: list[Point]
    slopes: dict[int, Slope]  # by code

    def point(self, code: int, word: int) -> Point:
        found = [point for point in self.points if (point.code, point.word) == (code, word)]
        if len(found) != 1:
            raise TrimError(f"the run holds {len(found)} points at code {code}, word {word}")
        return found[0]


def read_result(text: str, bench: Bench) -> Result:
    """The points and slopes of a run's log, in its order; a missing, extra or garbled figure fails."""
    try:
        found = spice.figures(text)
    except spice.SpiceError as error:
        raise TrimError(str(error)) from None
    expected = {name: len(bench.words) for name in DC_SOURCES}
    expected.update({name: len(bench.codes) if bench.slopes else 0 for name in SLOPES})
    counts = {name: len(found.get(name, [])) for name in expected}
    if counts != expected:
        raise TrimError(f"the log holds {counts} values, not {expected}")
    points = []
    for k, (code, word) in enumerate(bench.words):
        values = [found[name][k] for name in DC_SOURCES]
        if min(values[:4]) <= 0:
            raise TrimError(f"code {code}, word {word} holds a current that is not positive: {values}")
        points.append(Point(code, word, *values))
    slopes = {}
    if bench.slopes:
        for k, code in enumerate(bench.codes):
            slope = Slope(found["gm_eff_pa"][k], found["gm_na"][k])
            if not slope.gm_eff > 0 or not slope.gm > 0:
                raise TrimError(f"code {code} has a slope that is not positive: {slope}")
            slopes[code] = slope
    return Result(points, slopes)


def run_bench(bench: Bench, folder: Path, start: dict[str, float] | None = None) -> Result:
    """Run the bench in its folder, or read its log there if it ran the same deck and holds every figure."""
    text, log = deck(bench, start=start), folder / "run.log"
    if log.is_file() and (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == text:
        old = log.read_text()
        if not any(spice.ERROR.search(line) for line in old.splitlines()):
            try:
                return read_result(old, bench)
            except TrimError:
                pass
    spice.run(text, folder)
    return read_result(log.read_text(), bench)


# TRIM ALONE

def dac_deck(cell: TrimCell, temp: float, ims: float = IMS) -> str:
    """The trim alone into a source held where a splitter holds its input, over every word."""
    full = cell.full_scale
    lines = ["* trim current over its words", spice.kit_corner(CORNER.process, CORNER.passives), f".temp {temp:g}",
             f".param vdd={CORNER.vdd}", cell.spice().rstrip(), "VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"IMS vdd ims {ims:g}", f"VOUT out 0 {{vdd - {OUTPUT_DROP:g}}}", "VTRIM tword 0 0", *trim_bits(cell),
             trim_instance(cell, "out"), ".option gmin=1e-17 abstol=1e-17 reltol=1e-4", ".control",
             f"dc VTRIM {-full} {full} 1"]
    for point in range(2 * full + 1):
        lines += [f"let value = i(VOUT)[{point}] * 1e12", "echo trim_pa = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_currents(text: str, cell: TrimCell) -> dict[int, float]:
    """pA into out at each word, from the lowest; another count or a garbled figure fails."""
    try:
        values = spice.figures(text).get("trim_pa", [])
    except spice.SpiceError as error:
        raise TrimError(str(error)) from None
    full = cell.full_scale
    if len(values) != 2 * full + 1:
        raise TrimError(f"the log holds {len(values)} trim currents, not {2 * full + 1}")
    return dict(zip(range(-full, full + 1), values))


@dataclass(frozen=True)
class Scale:
    """Range and step of the trim from its currents at every word."""

    low: float  # pA at the lowest word
    high: float  # pA at the highest
    step: float  # pA, the slope of a straight line through all words
    worst_step: float  # pA, the step furthest from it
    zero: float  # pA at word 0


def dac_scale(currents: dict[int, float]) -> Scale:
    words = sorted(currents)
    if len(words) < 3 or words != list(range(words[0], words[-1] + 1)):
        raise TrimError("the trim's currents need three or more words in a row")
    mean_word = sum(words) / len(words)
    mean_current = sum(currents.values()) / len(words)
    slope = (sum((w - mean_word) * (currents[w] - mean_current) for w in words)
             / sum((w - mean_word) ** 2 for w in words))
    steps = [currents[b] - currents[a] for a, b in zip(words, words[1:])]
    worst = max(steps, key=lambda value: abs(value - slope))
    return Scale(currents[words[0]], currents[words[-1]], slope, worst, currents.get(0, math.nan))


def run_dac(cell: TrimCell, temp: float, folder: Path, ims: float = IMS) -> dict[int, float]:
    spice.run(dac_deck(cell, temp, ims), folder)
    return dac_currents((folder / "run.log").read_text(), cell)

