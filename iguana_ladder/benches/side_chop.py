import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spice
from ..blocks.splitter import SWITCH, SplitterCell
from ..primitives.mos import device_line, junctions
from ..sizing.ota import TARGET as OTA_GM
from .division import BIAS, START_NODES, read_start, restart_lines
from .side_path import MIRROR_SOURCE, ideal, mirror_spice

COMMON = 5e-9  # A into each side, the pair's and the OTA's quiescent sources'
LOAD = 17e-12  # F, the MIM capacitor on out
EDGE = 100e-9  # s, rise and fall of every clock phase
OVERLAP = 500e-9  # s, both phases fully on at a swap
WINDOW = 20e-6  # s, after the start of a swap, over which its charge is taken
SETTLE_TIME = 50e-3  # s, and at least one period, before the averaged periods
SETTLE_PERIODS = 1
AVERAGE_PERIODS = 2
MAX_STEP = 50e-6  # s
OPTIONS = ".option gmin=1e-17 abstol=1e-17 reltol=1e-4 method=gear"
PROBES = ("i(VPA)", "i(VMO)", "i(VPM)")
SETTLED = 5e-4  # of the signal dI / D, the largest move of the average from one period to the next
OFFSET_SETTLED = 0.1  # mV, the same at dI = 0 when an offset is taken
GAIN_LIMIT = 0.5  # %, the largest gain error at any corner


class ChopError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    corner: spice.Corner = spice.CORNERS[0]
    code: int = 0
    frequency: float = 20.0  # Hz, of the chopping clock
    difference: float = 0.0  # A, dI between the two inputs
    seed: int | None = None  # no mismatch when None
    held: int | None = None  # phase held for a static run, 1 or 2; None chops
    step: float = MAX_STEP  # s, the largest time step

    @property
    def period(self) -> float:
        return 1 / self.frequency

    @property
    def settle_periods(self) -> int:
        return max(SETTLE_PERIODS, math.ceil(SETTLE_TIME * self.frequency - 1e-9))

    @property
    def stop(self) -> float:
        return (self.settle_periods + AVERAGE_PERIODS) * self.period

    @property
    def name(self) -> str:
        mismatch = "nominal" if self.seed is None else f"seed{self.seed}"
        run = f"phase{self.held}" if self.held else f"{self.frequency:g}hz"
        if self.step != MAX_STEP and not self.held:
            run += f"_{self.step * 1e6:g}us"
        return f"{self.corner.name}/{mismatch}/code{self.code}/{run}_{self.difference * 1e9:g}na"


# NETLIST

def switch(name: str, a: str, gate: str, b: str, device: str) -> str:
    bulk = "vdd" if device.startswith("pfet") else "vss"
    return device_line(name, a, gate, b, bulk, device, *SWITCH) + junctions(SWITCH[0], shared=False)


def swap_lines() -> list[str]:
    """Inputs, outputs and mirror drains each go straight in phase 1 and crossed in phase 2.

    The pfets are on while their gates (off1, off2) are low, the mirror's nfets while theirs
    (on1, on2) are high.
    """
    pfet, nfet = "pfet_01v8_lvt", "nfet_01v8_lvt"
    return [
        "* input swap",
        switch("SIP1", "ip", "off1", "sa", pfet), switch("SIN1", "in", "off1", "sb", pfet),
        switch("SIP2", "ip", "off2", "sb", pfet), switch("SIN2", "in", "off2", "sa", pfet),
        "",
        "* output swap",
        switch("SOA1", "oa", "off1", "pa", pfet), switch("SOB1", "ob", "off1", "pm", pfet),
        switch("SOA2", "oa", "off2", "pm", pfet), switch("SOB2", "ob", "off2", "pa", pfet),
        "",
        "* mirror device swap",
        switch("SM1I", "d1", "on1", "mi", nfet), switch("SM2O", "d2", "on1", "out", nfet),
        switch("SM1O", "d1", "on2", "out", nfet), switch("SM2I", "d2", "on2", "mi", nfet),
    ]


def clock_lines(case: Case) -> list[str]:
    """Make-before-break phases: the incoming phase is fully on an overlap before the outgoing one turns off."""
    if case.held:
        first = case.held == 1
        return [f"VON1 on1 0 {'{vdd}' if first else 0}", f"VON2 on2 0 {0 if first else '{vdd}'}",
                f"VOFF1 off1 0 {0 if first else '{vdd}'}", f"VOFF2 off2 0 {'{vdd}' if first else 0}"]
    period, half = case.period, case.period / 2
    # phase 1 falls after phase 2 has risen, and phase 2 falls after phase 1 has risen again
    first = f"{half + EDGE + OVERLAP:.9g} {EDGE:g} {EDGE:g} {half - 2 * EDGE - OVERLAP:.9g} {period:.9g}"
    second = f"{half:.9g} {EDGE:g} {EDGE:g} {half + OVERLAP:.9g} {period:.9g}"
    return [f"VON1 on1 0 PULSE({{vdd}} 0 {first})", f"VOFF1 off1 0 PULSE(0 {{vdd}} {first})",
            f"VON2 on2 0 PULSE(0 {{vdd}} {second})", f"VOFF2 off2 0 PULSE({{vdd}} 0 {second})"]


def bench_lines(case: Case, drops: dict[str, float]) -> list[str]:
    high, low = COMMON + case.difference / 2, COMMON - case.difference / 2
    return [
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"IBIAS vdd ibias {BIAS:g}",
        f"IP vdd ip {high:.9g}",
        f"IN vdd in {low:.9g}",
        *[f"VCODE{bit} code{bit} 0 {'{vdd}' if case.code >> bit & 1 else 0}" for bit in range(4)],
        "Xdut vdd vss sa sb oa ob code0 code1 code2 code3 ibias r4 splitter",
        "",
        "* out path and mirror input held at the string's last tap",
        "EPA pah 0 r4 0 1",
        "VPA pa pah 0",
        "EPM pmh 0 r4 0 1",
        "VPM pm pmh 0",
        "",
        "* mirror stand-in, out held at its input drain",
        "* The side-path bench's ideal gate amplifier stalls a transient at steps under 1 fs on the",
        "* mirror string's middle node, at abstol 1e-16 as well, so the mirror is diode-connected here.",
        "FMI vss mi VPM 1",
        f"VCS cs 0 {MIRROR_SOURCE:g}",
        "EOUT outh 0 mi 0 1",
        "VMO out outh 0",
        "Xmirror d1 d2 mi cs vss side_mirror",
        "",
        *swap_lines(),
        "",
        "* clock",
        *clock_lines(case),
        "",
        "* START VALUES",
        ".param " + " ".join(f"drop{k}={drops[node]:.6f}" for k, node in enumerate(START_NODES)),
        *[f".nodeset v({node})={{vdd - drop{k}}}" for k, node in enumerate(START_NODES)],
        OPTIONS,
    ]


def deck(case: Case, drops: dict[str, float] | None = None) -> str:
    """The chopped side path for one case: a transient over whole periods, or both phases held."""
    drops = read_start() if drops is None else drops
    if case.code not in range(16) or case.held not in (None, 1, 2) or case.frequency <= 0 or not 0 < case.step <= case.period / 10:
        raise ChopError(f"no bench for {case}")
    if not 0 <= case.difference < COMMON:
        raise ChopError(f"input difference {case.difference:g} A is outside 0 to {COMMON:g} A")
    mismatch = case.seed is not None
    netlist = SplitterCell().spice() + mirror_spice() + "\n"
    lines = [f"* chopped side path, {case.name}",
             spice.kit_corner(case.corner.process, case.corner.passives, mismatch=mismatch)]
    if mismatch:
        lines.append(f".option seed={case.seed}")
    lines += [f".temp {case.corner.temp:g}", f".param vdd={case.corner.vdd}", netlist,
              *bench_lines(case, drops), ".control", *restart_lines(drops), ""]
    if case.held:
        lines.append("op")
        for probe, name in zip(PROBES, ("source", "sink", "mirror_input")):
            lines += [f"let value = {probe} * 1e12", f"echo {name}_pa = $&value"]
    else:
        lines += [f"tran {case.step:.6g} {case.stop:.9g} 0 {case.step:.6g}",
                  f"wrdata chop.txt {' '.join(PROBES)}", "echo tran_done = 1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# WAVEFORMS

@dataclass(frozen=True)
class Wave:
    times: tuple[float, ...]
    values: tuple[float, ...]

    def __post_init__(self):
        if len(self.times) < 2 or len(self.times) != len(self.values):
            raise ChopError(f"a waveform of {len(self.times)} times and {len(self.values)} values")
        if not all(math.isfinite(value) for value in self.times + self.values):
            raise ChopError("a waveform holds a value that is not finite")
        if any(b < a for a, b in zip(self.times, self.times[1:])):
            raise ChopError("waveform times fall")

    def at(self, time: float) -> float:
        times = self.times
        # Whole periods summed in floating point can end a rounding past the last time point.
        slack = 1e-9 * (times[-1] - times[0])
        time = min(max(time, times[0]), times[-1]) if times[0] - slack <= time <= times[-1] + slack else time
        if not times[0] <= time <= times[-1]:
            raise ChopError(f"{time:g} s is outside the waveform, {times[0]:g} to {times[-1]:g} s")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        t0, t1 = times[low], times[high]
        if t1 == t0:
            return self.values[high]
        share = (time - t0) / (t1 - t0)
        return self.values[low] + share * (self.values[high] - self.values[low])

    def integral(self, start: float, stop: float) -> float:
        """Trapezoidal integral from start to stop, the ends interpolated."""
        if not stop > start:
            raise ChopError(f"an interval from {start:g} to {stop:g} s")
        points = [(start, self.at(start))]
        points += [(t, v) for t, v in zip(self.times, self.values) if start < t < stop]
        points.append((stop, self.at(stop)))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))

    def average(self, start: float, stop: float) -> float:
        return self.integral(start, stop) / (stop - start)


def read_waves(path: Path, count: int = len(PROBES)) -> list[Wave]:
    """The vectors of a wrdata file, each written as a column of times and one of values."""
    if not path.is_file():
        raise ChopError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ChopError(f"{path}, line {number}: unparsed {line.strip()!r}") from None
        if len(values) != 2 * count:
            raise ChopError(f"{path}, line {number}: {len(values)} columns, not {2 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise ChopError(f"{path} holds no waveform")
    return [Wave(tuple(row[2 * k] for row in rows), tuple(row[2 * k + 1] for row in rows)) for k in range(count)]


def out_wave(source: Wave, sink: Wave) -> Wave:
    """Current into out: what the out path sources, less what the mirror sinks (i(VMO) is negative)."""
    if source.times != sink.times:
        raise ChopError("the out path and the mirror were sampled at different times")
    return Wave(source.times, tuple(a + b for a, b in zip(source.values, sink.values)))


# FIGURES

def period_averages(wave: Wave, period: float, first: int, count: int) -> list[float]:
    """Average over each of count whole periods, from the start of period first."""
    if count < 1 or first < 0:
        raise ChopError(f"{count} periods from period {first}")
    return [wave.average((first + k) * period, (first + k + 1) * period) for k in range(count)]


def chopped_average(wave: Wave, period: float, tolerance: float, first: int = SETTLE_PERIODS) -> float:
    """Average over the averaged periods from period first; a move between the last two of more than
    tolerance (A) fails."""
    averages = period_averages(wave, period, first, AVERAGE_PERIODS)
    moved = abs(averages[-1] - averages[-2])
    if not moved <= tolerance:
        raise ChopError(f"the average moved {moved:.3g} A between the last two periods, over {tolerance:.3g} A, "
                        "so the waveform has not settled")
    return sum(averages) / len(averages)


def chopped_signal(zero: Wave, signal: Wave, period: float, tolerance: float, first: int = SETTLE_PERIODS) -> float:
    """Average of the signal run less the run at dI = 0, period by period; a move of the difference
    between the last two periods of more than tolerance (A) fails."""
    # Isolated periods of some runs carry about 0.1 fC more or less at one swap, at the same
    # periods with and without the signal, so the settling is judged on the difference.
    differences = [b - a for a, b in zip(period_averages(zero, period, first, AVERAGE_PERIODS),
                                         period_averages(signal, period, first, AVERAGE_PERIODS))]
    moved = abs(differences[-1] - differences[-2])
    if not moved <= tolerance:
        raise ChopError(f"the signal moved {moved:.3g} A between the last two periods, over {tolerance:.3g} A, "
                        "so the waveform has not settled")
    return sum(differences) / len(differences)


def gain_tolerance(code: int, signal: float) -> float:
    return SETTLED * signal / ideal(code)


def offset_tolerance(code: int, gm: float = OTA_GM) -> float:
    return OFFSET_SETTLED * 1e-3 * gm / ideal(code)


def phase_averages(wave: Wave, period: float, first: int, count: int) -> tuple[float, float]:
    """Average over the halves of the periods in phase 1 and in phase 2."""
    if count < 1 or first < 0:
        raise ChopError(f"{count} periods from period {first}")
    half = period / 2
    one = [wave.average((first + k) * period, (first + k) * period + half) for k in range(count)]
    two = [wave.average((first + k) * period + half, (first + k + 1) * period) for k in range(count)]
    return sum(one) / count, sum(two) / count


def gain_error(chopped: tuple[float, float], static: tuple[float, float]) -> float:
    """Gain error in %, from the currents at dI = 0 and at the signal, chopped and held."""
    signal = static[1] - static[0]
    if signal == 0 or not all(math.isfinite(value) for value in chopped + static):
        raise ChopError(f"no gain from chopped {chopped} and static {static}")
    return 100 * ((chopped[1] - chopped[0]) / signal - 1)


def worst_gain(errors: dict) -> tuple[float, object]:
    """The gain error of largest magnitude, with its key."""
    if not errors:
        raise ChopError("no gain error")
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key


def gain_passes(error: float) -> bool:
    if not math.isfinite(error):
        raise ChopError(f"gain error {error}")
    return abs(error) <= GAIN_LIMIT


def offset_mv(current: float, code: int, gm: float = OTA_GM) -> float:
    """Current left at out referred to the input, 1000 I D / Gm; positive when out would rise."""
    return 1000 * current * ideal(code) / gm


def edge_starts(case: Case) -> list[tuple[int, float]]:
    """Every swap in the averaged periods, as the phase it goes to and the time it starts."""
    starts = []
    for k in range(case.settle_periods, case.settle_periods + AVERAGE_PERIODS):
        starts += [(2, (k + 0.5) * case.period), (1, (k + 1) * case.period)]
    return [(phase, time) for phase, time in starts if time + WINDOW <= case.stop]


def edge_charge(wave: Wave, start: float, average: float, window: float = WINDOW) -> float:
    """Charge of a swap: the integral of the current over the window, less the average current's."""
    return wave.integral(start, start + window) - average * window


def ripple(first: float, second: float, period: float, load: float = LOAD) -> float:
    """Peak-to-peak ripple on the load from the two phases' currents, each held for half a period."""
    if load <= 0 or period <= 0:
        raise ChopError(f"ripple on {load:g} F over {period:g} s")
    return abs(first - second) / 2 * (period / 2) / load


def swing(wave: Wave, period: float, first: int, count: int, load: float = LOAD) -> float:
    """Peak-to-peak voltage of the load integrating the current less its average, over whole periods."""
    start, stop = first * period, (first + count) * period
    average = wave.average(start, stop)
    level, low, high = 0.0, 0.0, 0.0
    points = [(start, wave.at(start))] + [(t, v) for t, v in zip(wave.times, wave.values) if start < t < stop]
    points.append((stop, wave.at(stop)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        level += (t1 - t0) * ((v0 + v1) / 2 - average) / load
        low, high = min(low, level), max(high, level)
    return high - low


# RUNS

def folder_of(case: Case, work: Path) -> Path:
    return work / case.name


def logged(folder: Path) -> dict[str, list[float]]:
    """Figures of a finished run's log; a missing log or an error line in it fails."""
    log = folder / "run.log"
    if not log.is_file():
        raise ChopError(f"{log} does not exist")
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if spice.ERROR.search(line)]
    if errors:
        raise ChopError(f"{log}: {'; '.join(errors[:3])}")
    return spice.figures(text)


def static_currents(case: Case, work: Path, reuse: bool = False) -> dict[str, float]:
    """Out path, mirror sink and mirror input in pA with one phase held."""
    if not case.held:
        raise ChopError("a static run holds a phase")
    folder = folder_of(case, work)
    found = logged(folder) if reuse else spice.run(deck(case), folder)
    currents = {name: spice.one(found, f"{name}_pa") for name in ("source", "sink", "mirror_input")}
    currents["out"] = currents["source"] + currents["sink"]
    return currents


def chopped_waves(case: Case, work: Path, reuse: bool = False) -> dict[str, Wave]:
    if case.held:
        raise ChopError("a chopped run holds no phase")
    folder = folder_of(case, work)
    spice.one(logged(folder) if reuse else spice.run(deck(case), folder), "tran_done")
    source, sink, mirror_input = read_waves(folder / "chop.txt")
    if source.times[-1] < case.stop * (1 - 1e-9):
        raise ChopError(f"{folder}: the transient stopped at {source.times[-1]:g} s, before {case.stop:g} s")
    return {"out": out_wave(source, sink), "mirror_input": mirror_input}


def held(case: Case, phase: int) -> Case:
    return replace(case, held=phase, frequency=20.0, step=MAX_STEP)
