import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .division import BIAS

CORNERS = tuple(corner.name for corner in spice.CORNERS)
LOOPS = ("vctrl", "vg")
REQUIRED = 45.0  # deg, least phase margin
MARGIN_INPUT = 0.8  # V at inp
POINTS, LOWEST, HIGHEST = 20, 1e-3, 1e6  # points a decade, Hz
SWEEP = f"dec {POINTS} {LOWEST:g} {HIGHEST:g}"

START_INPUTS = (0.6, 0.8, 1.0)  # V at inp
RAMP = 10e-6  # s, supply and input from zero, fast against the loop
STEPS = 600  # maximum steps in a run, sixty time constants of the vctrl loop
PER_TIME_CONSTANT = 10  # maximum steps in 1 / (2 pi f_u) of the vctrl loop
BAND = 1e-3  # V, settled within this of the operating point
HOLD = 0.2  # share of the run at its end that must lie inside the band
HEADER = ("frequency", "gain", "gain")  # wrdata names both parts of a complex vector
TRACE = ("time", "v(xdut.vctrl)", "v(xdut.vg)")
# At ff_hot the gate-line amplifier runs out of range with vg near vdd, which is reported, not judged.
FREE = (("ff_hot", "vg"),)

# hand estimate of the vctrl loop's unity-gain frequency
I_MS = 0.45e-9  # A
SLOPE = 1.3  # n
COX = 8.4e-3  # F/m2, 8.4 fF/um2 for the 1.8 V devices
FACTOR = 2.0  # how far the simulated frequency may sit from the estimate either way
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

DOCUMENT = Path("doc/integrator/loop_checks.rst")
MARGIN_RECORD = Path("tests/cases/loop_margin.csv")
START_RECORD = Path("tests/cases/loop_startup.csv")
MARGIN_COMMAND = "make check-loop-margin"
STARTUP_COMMAND = "make check-loop-startup"


class LoopError(ValueError):
    """A sweep, trace or record that can't be read or judged."""


class OutOfRange(LoopError):
    """A loop whose gain is under unity at the lowest frequency, so it does not regulate."""


class NeverSettled(LoopError):
    """A start-up trace that does not stay inside the band until the run ends."""


# SWEEPS

def read_sweep(path: Path) -> list[tuple[float, complex]]:
    """Frequency and complex loop gain from a wrdata file with one scale column and vector names."""
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or tuple(name.lower() for name in rows[0]) != HEADER:
        raise LoopError(f"{path} does not start with the columns {' '.join(HEADER)}")
    curve = []
    for number, fields in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: {' '.join(fields)!r} is not three finite numbers")
        curve.append((values[0], complex(values[1], values[2])))
    check_frequencies(curve, str(path))
    return curve


def check_frequencies(curve: list[tuple[float, complex]], name: str) -> None:
    frequencies = [frequency for frequency, _ in curve]
    if len(frequencies) < 3:
        raise LoopError(f"{name} holds {len(frequencies)} points, too few to read")
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{name}: the frequencies do not rise from above zero")


def combined(voltage: list[tuple[float, complex]], current: list[tuple[float, complex]]) -> list[tuple[float, complex]]:
    """The loop gain from a voltage and a current injection at one point, exact whatever the
    impedances on either side of it (Middlebrook's double injection)."""
    if [f for f, _ in voltage] != [f for f, _ in current]:
        raise LoopError("the voltage and current injections were not swept at the same frequencies")
    curve = []
    for (frequency, tv), (_, ti) in zip(voltage, current):
        if tv + ti + 2 == 0:
            raise LoopError(f"the injections can't be combined at {frequency:g} Hz")
        curve.append((frequency, (tv * ti - 1) / (tv + ti + 2)))
    return curve


# MARGINS

@dataclass(frozen=True)
class Margins:
    dc_gain: float
    unity_hz: float
    margin_deg: float
    gain_margin_db: float | None  # None where the phase never reaches -180 deg in the sweep


def unwrapped(curve: list[tuple[float, complex]]) -> list[float]:
    phases = []
    for frequency, gain in curve:
        if not cmath.isfinite(gain) or gain == 0:
            raise LoopError(f"the phase at {frequency:g} Hz is not defined")
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase -= 360 * round((phase - phases[-1]) / 360)
        phases.append(phase)
    return phases


def crossing(frequencies: list[float], values: list[float], level: float, k: int) -> tuple[float, float]:
    """Frequency, interpolated in its log, and share of the way from point k to k + 1 where values reaches level."""
    share = (level - values[k]) / (values[k + 1] - values[k])
    low, high = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
    return 10 ** (low + share * (high - low)), share


def margins(curve: list[tuple[float, complex]]) -> Margins:
    """Unity-gain frequency, phase margin and gain margin at the first fall through unity and the
    first fall of the phase through -180 deg."""
    check_frequencies(curve, "the loop gain")
    frequencies = [frequency for frequency, _ in curve]
    phases = unwrapped(curve)
    decibels = [20 * math.log10(abs(gain)) for _, gain in curve]
    if decibels[0] <= 0:
        raise OutOfRange(f"the loop gain is {abs(curve[0][1]):.3g} at {frequencies[0]:g} Hz, under unity")

    unity = None
    for k in range(len(curve) - 1):
        if decibels[k + 1] <= 0 < decibels[k]:
            frequency, share = crossing(frequencies, decibels, 0.0, k)
            unity = (frequency, phases[k] + share * (phases[k + 1] - phases[k]))
            break
    if unity is None:
        raise LoopError("the loop gain never falls through unity in the sweep")

    gain_margin = None
    for k in range(len(curve) - 1):
        if phases[k + 1] <= -180 < phases[k]:
            _, share = crossing(frequencies, phases, -180.0, k)
            gain_margin = -(decibels[k] + share * (decibels[k + 1] - decibels[k]))
            break

    # A phase a whole turn away from the first point's is the same phase.
    margin = (180 + unity[1] + 180) % 360 - 180
    return Margins(abs(curve[0][1]), unity[0], margin, gain_margin)


def passes(margin_deg: float) -> bool:
    return margin_deg >= REQUIRED


def least(margins_by_corner: dict[str, float]) -> tuple[str, float]:
    """The corner with the least phase margin and that margin."""
    if not margins_by_corner:
        raise LoopError("no margin to pick the least of")
    corner = min(margins_by_corner, key=lambda name: (margins_by_corner[name], name))
    return corner, margins_by_corner[corner]


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def gate_capacitance(size: tuple[float, float], count: int = 1) -> float:
    """W L Cox of count gates of W and L in um, in F."""
    return count * size[0] * size[1] * 1e-12 * COX


def hand_unity(temp_c: float, loop_cap: tuple[float, float], loop_caps: int) -> float:
    """gm_loop / (2 pi C_ka) with gm_loop = I_ms / (n UT) and C_ka the CKA bank's W L Cox, in Hz."""
    capacitance = gate_capacitance(loop_cap, loop_caps)
    return I_MS / (SLOPE * thermal_voltage(temp_c)) / (2 * math.pi * capacitance)


def against_hand(simulated: float, hand: float) -> str:
    """'' inside FACTOR of the estimate, else which of the two is the higher."""
    if not (simulated > 0 and hand > 0):
        raise LoopError(f"no ratio of {simulated} Hz simulated to {hand} Hz by hand")
    if simulated > FACTOR * hand:
        return "simulated higher"
    if hand > FACTOR * simulated:
        return "hand estimate higher"
    return ""


# MARGIN RECORD

PRODUCT = "product"  # the cell as drawn, against a proposed change such as loop_caps=5


@dataclass(frozen=True)
class MarginRow:
    cell: str
    corner: str
    loop: str
    margins: Margins | None  # None out of range
    voltage: Margins | None  # from the voltage injection alone
    low_gain: float  # |T| at the lowest frequency
    run_s: float  # one thread

    @property
    def in_range(self) -> bool:
        return self.margins is not None


MARGIN_COLUMNS = ("cell,corner,loop,low_gain,unity_hz,margin_deg,gain_margin_db,voltage_unity_hz,voltage_margin_deg,"
                  "voltage_gain_margin_db,run_s")


def optional(value: float | None) -> str:
    return "" if value is None else f"{value:.6g}"


def write_margins(rows: list[MarginRow], path: Path, command: str = MARGIN_COMMAND) -> None:
    lines = [f"# Loop gain of the master-slave bias from `{command}`,",
             "# written by iguana_ladder/benches/loop_margin.py from each run's sweep files.",
             MARGIN_COLUMNS]
    for row in rows:
        fields = [row.cell, row.corner, row.loop, f"{row.low_gain:.6g}"]
        for found in (row.margins, row.voltage):
            fields += ["", "", ""] if found is None else [f"{found.unity_hz:.6g}", f"{found.margin_deg:.6g}",
                                                          optional(found.gain_margin_db)]
        fields.append(f"{row.run_s:.1f}")
        lines.append(",".join(fields))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def parse_margin_row(line: str) -> MarginRow:
    fields = line.split(",")
    if len(fields) != len(MARGIN_COLUMNS.split(",")):
        raise ValueError(f"{len(fields)} fields")
    cell, corner, loop = fields[:3]
    low_gain, run_s = float(fields[3]), float(fields[-1])
    figures = []
    for start in (4, 7):
        unity, margin, gain_margin = fields[start:start + 3]
        if not (unity or margin or gain_margin):
            figures.append(None)
        else:
            figures.append(Margins(low_gain, float(unity), float(margin), float(gain_margin) if gain_margin else None))
    return MarginRow(cell, corner, loop, figures[0], figures[1], low_gain, run_s)


def read_margins(path: Path) -> dict[tuple[str, str, str], MarginRow]:
    """Rows by cell, corner and loop. Every corner of both loops must be there for the product,
    and a missing, repeated, garbled or self-contradicting row fails."""
    if not path.is_file():
        raise LoopError(f"{path} does not exist; run {MARGIN_COMMAND}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line == MARGIN_COLUMNS:
            continue
        try:
            row = parse_margin_row(line)
        except ValueError:
            raise LoopError(f"{path}, line {number}: {line!r} is not a cell, a corner, a loop and its "
                            "figures") from None
        key = (row.cell, row.corner, row.loop)
        numbers = [row.low_gain, row.run_s] + [value for item in (row.margins, row.voltage) if item is not None
                                               for value in (item.unity_hz, item.margin_deg)]
        if (key in found or not row.cell or row.corner not in CORNERS or row.loop not in LOOPS
                or not all(map(math.isfinite, numbers)) or not row.low_gain >= 0
                or (row.margins is None) != (row.low_gain <= 1) or (row.voltage is None) != (row.margins is None)):
            raise LoopError(f"{path}, line {number}: {line!r} is repeated, unknown, not finite, or in range "
                            "against its gain")
        found[key] = row
    missing = [f"{corner} {loop}" for corner in CORNERS for loop in LOOPS if (PRODUCT, corner, loop) not in found]
    if missing:
        raise LoopError(f"{path} lacks the product's {', '.join(missing)}")
    return found


def margin_misses(rows: list[MarginRow], free: tuple[tuple[str, str], ...] = FREE) -> list[str]:
    """Every loop under the required margin, and every loop out of range that is not free to be."""
    misses = []
    for row in rows:
        if not row.in_range:
            if (row.corner, row.loop) not in free:
                misses.append(f"{row.loop} at {row.corner} is out of range (gain {row.low_gain:.3g})")
        elif not passes(row.margins.margin_deg):
            misses.append(f"{row.loop} at {row.corner}: phase margin {row.margins.margin_deg:.1f} deg, "
                          f"under {REQUIRED:g}")
    return misses


# OPERATING POINTS

# After gmin and source stepping fail, ngspice takes the end of a short transient as the
# operating point and says it finished successfully.
FALLBACK = re.compile(r"source stepping failed|transient op started", re.I)


def check_log(path: Path) -> None:
    """An ngspice log whose operating point was found; one from the transient fallback fails."""
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    failed = [line.strip() for line in path.read_text().splitlines() if FALLBACK.search(line)]
    if failed:
        raise LoopError(f"{path}: no operating point converged ({'; '.join(failed)})")


# START-UP TRACES

def read_trace(path: Path) -> tuple[list[float], dict[str, list[float]]]:
    """Time and the two bias lines from a wrdata file with one scale column and vector names."""
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or tuple(name.lower() for name in rows[0]) != TRACE:
        raise LoopError(f"{path} does not start with the columns {' '.join(TRACE)}")
    times, lines = [], {"vctrl": [], "vg": []}
    for number, fields in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: {' '.join(fields)!r} is not three finite numbers")
        times.append(values[0])
        lines["vctrl"].append(values[1])
        lines["vg"].append(values[2])
    if len(times) < 3 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise LoopError(f"{path}: the trace is too short or its time does not rise from zero")
    return times, lines


def settling_time(times: list[float], values: list[float], target: float, band: float = BAND,
                  hold: float = HOLD) -> float:
    """Time after which the trace stays within band of target, interpolated into the band.

    A trace that is outside the band at its end, or that entered it for the last time within the
    last hold share of the run, has not settled.
    """
    if len(times) != len(values) or len(times) < 2:
        raise LoopError("a trace needs as many values as times, and two at least")
    outside = [k for k, value in enumerate(values) if abs(value - target) > band]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(values) - 1:
        raise NeverSettled(f"{values[-1]:.6f} V at the end of the run, {abs(values[-1] - target) * 1000:.2f} mV "
                           f"from {target:.6f} V")
    before, after = values[last], values[last + 1]
    edge = target + math.copysign(band, before - target)
    share = (edge - before) / (after - before)
    settled = times[last] + share * (times[last + 1] - times[last])
    if settled > (1 - hold) * times[-1]:
        raise NeverSettled(f"inside {band * 1000:g} mV only from {settled:.4g} s, in the last "
                           f"{hold:.0%} of a {times[-1]:.4g} s run")
    return settled


@dataclass(frozen=True)
class StartRow:
    corner: str
    inp: float  # V
    targets: dict[str, float]  # V at the operating point, by line
    ends: dict[str, float]  # V at the end of the run
    settled: dict[str, float | None]  # s, None where the line never settled
    max_step_s: float
    length_s: float
    points: int  # time points in the trace
    op_s: float  # run times, one thread
    tran_s: float

    @property
    def worst(self) -> float | None:
        """The later of the two lines' settling times, None if either never settles."""
        times = list(self.settled.values())
        return None if any(time is None for time in times) else max(times)


START_COLUMNS = ("corner,inp,vctrl_v,vg_v,vctrl_end_v,vg_end_v,vctrl_settle_s,vg_settle_s,max_step_s,length_s,"
                 "points,op_run_s,tran_run_s")
NEVER = "never"


def write_starts(rows: list[StartRow], path: Path, command: str = STARTUP_COMMAND) -> None:
    lines = [f"# Start-up of the master-slave bias from `{command}`,",
             "# written by iguana_ladder/benches/loop_startup.py from each run's trace.",
             START_COLUMNS]
    for row in rows:
        settled = [NEVER if row.settled[line] is None else f"{row.settled[line]:.6g}" for line in LOOPS]
        lines.append(",".join([row.corner, f"{row.inp:g}", *(f"{row.targets[line]:.6f}" for line in LOOPS),
                               *(f"{row.ends[line]:.6f}" for line in LOOPS), *settled, f"{row.max_step_s:.6g}",
                               f"{row.length_s:.6g}", str(row.points), f"{row.op_s:.1f}", f"{row.tran_s:.1f}"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_starts(path: Path) -> list[StartRow]:
    if not path.is_file():
        raise LoopError(f"{path} does not exist; run {STARTUP_COMMAND}")
    rows, keys = [], set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line == START_COLUMNS:
            continue
        fields = line.split(",")
        try:
            if len(fields) != len(START_COLUMNS.split(",")):
                raise ValueError
            corner, inp = fields[0], float(fields[1])
            targets = dict(zip(LOOPS, map(float, fields[2:4])))
            ends = dict(zip(LOOPS, map(float, fields[4:6])))
            settled = {name: None if text == NEVER else float(text) for name, text in zip(LOOPS, fields[6:8])}
            max_step, length, points = float(fields[8]), float(fields[9]), int(fields[10])
            op_s, tran_s = float(fields[11]), float(fields[12])
        except ValueError:
            raise LoopError(f"{path}, line {number}: {line!r} is not a corner, an input and its figures") from None
        numbers = [inp, *targets.values(), *ends.values(), max_step, length, op_s, tran_s,
                   *(time for time in settled.values() if time is not None)]
        if ((corner, inp) in keys or corner not in CORNERS or not all(map(math.isfinite, numbers))
                or not max_step > 0 or not length > 0 or points < 3):
            raise LoopError(f"{path}, line {number}: {line!r} is repeated, unknown or out of range")
        keys.add((corner, inp))
        rows.append(StartRow(corner, inp, targets, ends, settled, max_step, length, points, op_s, tran_s))
    if not rows:
        raise LoopError(f"{path} holds no run")
    return rows


def slowest(rows: list[StartRow]) -> StartRow:
    """The run that settles last; one that never settles comes first."""
    if not rows:
        raise LoopError("no start-up run to pick the slowest of")
    return max(rows, key=lambda row: (row.worst is None, row.worst or 0.0, row.corner, row.inp))


def start_misses(rows: list[StartRow]) -> list[str]:
    return [f"{line} never settles at {row.corner} with inp at {row.inp:g} V" for row in rows
            for line in LOOPS if row.settled[line] is None]


# DOCUMENT

def table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, lines[0], rule, *lines[1:], rule]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def decibels(value: float | None) -> str:
    return "none" if value is None else f"{value:.1f}"


def margin_table(rows: list[MarginRow]) -> list[str]:
    cells = [["Corner", "Loop", f"Gain at {LOWEST * 1000:g} mHz", "Unity gain (Hz)", "Phase margin (deg)",
              "Gain margin (dB)", "T_v phase margin (deg)", "Run (s)"]]
    for row in rows:
        if row.in_range:
            figures = [f"{row.margins.unity_hz:.4g}", f"{row.margins.margin_deg:.1f}",
                       decibels(row.margins.gain_margin_db), f"{row.voltage.margin_deg:.1f}"]
        else:
            figures = ["out of range", "", "", ""]
        cells.append([row.corner, row.loop, f"{row.low_gain:.3g}", *figures, f"{row.run_s:.0f}"])
    return table(cells)


def in_order(rows: dict[tuple[str, str, str], MarginRow], cell: str) -> list[MarginRow]:
    return [rows[cell, corner, loop] for loop in LOOPS for corner in CORNERS if (cell, corner, loop) in rows]


def margin_section(rows: dict[tuple[str, str, str], MarginRow], starts: list[StartRow] | None,
                   cell: IntegratorCell) -> list[str]:
    bias = cell.bias
    product = in_order(rows, PRODUCT)
    bank = gate_capacitance(bias.loop_cap, bias.loop_caps)
    load = gate_capacitance(bias.driver)
    spread = {loop: max(abs(row.voltage.margin_deg - row.margins.margin_deg) for row in product
                        if row.loop == loop and row.in_range) for loop in LOOPS
              if any(row.loop == loop and row.in_range for row in product)}
    lines = heading("Loop gain", "-") + [
        "Each loop is opened in a rewritten copy of the netlist, at a point that feeds only gates:", "",
        "- vctrl: in series between ka and the gate of DRIVE.",
        "- vg: in series between xa and the gates of LXA*, and between xb and the gates of LXB*. The two sides are "
        "driven together and the amplifier adds them with equal weight, so the returns and the drives are each "
        "summed.", "",
        f"At each point one AC sweep ({POINTS} points a decade from {LOWEST * 1000:g} mHz to {HIGHEST / 1e6:g} MHz) "
        "has a voltage source in series, which gives T_v = -v(return side) / v(drive side), and a second has a "
        "current source into the drive side. Middlebrook's double injection combines the two into a loop gain "
        "that holds whatever the impedances at the point, and the tables give its figures. inp sits at "
        f"{MARGIN_INPUT:g} V, and the operating point starts from the tau bench's start table with the tau "
        "bench's options.", "",
        "T_v alone is valid where the drive side is a far smaller load than the return side. At ka the gate of "
        f"DRIVE (W {bias.driver[0]:g} um, L {bias.driver[1]:g} um, about {load * 1e12:.2f} pF) faces "
        f"{bank * 1e12:.1f} pF of the CKA bank."]
    if "vctrl" in spread:
        lines[-1] += f" There T_v's phase margin is within {spread['vctrl']:.1f} deg of the combined one."
    if "vg" in spread:
        lines += ["", f"At xa and xb, the {bias.servo_ratio} gates of W {bias.unit[0]:g} um and L {bias.unit[1]:g} "
                  "um on each side are not a small load on the source node near the unity-gain frequency, and "
                  f"T_v's phase margin is up to {spread['vg']:.1f} deg off the combined one. Both loops are judged on "
                  "the combined gain."]
    lines += ["", *margin_table(product), ""]

    lines += [f"The requirement is a phase margin of {REQUIRED:g} deg or more at every corner. A loop whose gain is "
              "under unity at the lowest frequency of the sweep is out of range and does not regulate."]
    for corner, loop in FREE:
        row = rows.get((PRODUCT, corner, loop))
        if row is None or row.in_range:
            continue
        found = [start for start in starts or [] if start.corner == corner and start.inp == MARGIN_INPUT]
        where = ""
        if found:
            supply = {item.name: item.vdd for item in spice.CORNERS}[corner]
            where = (f", and the start-up check's operating point puts vg "
                     f"{(supply - found[0].targets['vg']) * 1000:.0f} mV under vdd")
        lines[-1] += (f" At {corner} the {loop} loop is out of range (gain {row.low_gain:.2g}){where}. It is "
                      "reported and not judged there.")
    worst = []
    for loop in LOOPS:
        judged = {row.corner: row.margins.margin_deg for row in product if row.loop == loop and row.in_range}
        if judged:
            corner, value = least(judged)
            worst.append(f"The least margin of the {loop} loop is {value:.1f} deg, at {corner}.")
    misses = margin_misses(product)
    if misses:
        lines += ["", " ".join(worst) + " These miss the requirement:", "", *[f"- {miss}" for miss in misses], ""]
    else:
        lines += ["", " ".join(worst) + " Every judged loop meets the requirement.", ""]
    lines += proposal_lines(rows, bias)
    lines += hand_lines(product, bias)
    return lines


def proposal_lines(rows: dict[tuple[str, str, str], MarginRow], bias) -> list[str]:
    variants = list(dict.fromkeys(cell for cell, _, _ in rows if cell != PRODUCT))
    if not variants:
        return []
    lines = heading("Proposed change", "~") + [
        "For a loop that misses, the check tries changes to the master-slave bias in a further copy of the "
        "netlist, smallest first, at the corners where the loop is judged. gm_bias itself is not changed."]
    for variant in variants:
        trial = in_order(rows, variant)
        field = variant.partition("=")[0]
        now = getattr(bias, field, None)
        verdict = "clears" if not margin_misses(trial) else "does not clear"
        drawn = "" if now is None else f", against {now} in gm_bias,"
        lines += ["", f"``{variant}``{drawn} {verdict} the {trial[0].loop} loop:", "", *margin_table(trial)]
    lines += ["", "A change has been run for the loop gain only. It must pass both checks before gm_bias takes it, "
              "because it also moves the operating point and the current with which the loop slews."]
    return lines + [""]


def hand_lines(product: list[MarginRow], bias) -> list[str]:
    temps = {corner.name: corner.temp for corner in spice.CORNERS}
    lines = heading("Hand estimate", "~") + [
        "The vctrl loop integrates its error current on ka, so its unity-gain frequency is near "
        f"gm_loop / (2 pi C_ka), with gm_loop = I_ms / (n UT), I_ms = {I_MS * 1e9:g} nA and n = {SLOPE:g}. C_ka is "
        f"the CKA bank's W L Cox, {bias.loop_caps} gates of W {bias.loop_cap[0]:g} um and L {bias.loop_cap[1]:g} "
        f"um at {COX * 1e3:g} fF/um2, or {gate_capacitance(bias.loop_cap, bias.loop_caps) * 1e12:.1f} pF. The "
        f"simulated frequency must lie within a factor of {FACTOR:g} of the estimate.", ""]
    cells = [["Corner", "UT (mV)", "Estimate (Hz)", "Simulated (Hz)", "Simulated / estimate", "Outside the factor"]]
    for row in product:
        if row.loop != "vctrl" or not row.in_range:
            continue
        hand = hand_unity(temps[row.corner], bias.loop_cap, bias.loop_caps)
        cells.append([row.corner, f"{thermal_voltage(temps[row.corner]) * 1000:.1f}", f"{hand:.4g}",
                      f"{row.margins.unity_hz:.4g}", f"{row.margins.unity_hz / hand:.2f}",
                      against_hand(row.margins.unity_hz, hand)])
    return lines + table(cells) + [""]


def start_section(starts: list[StartRow] | None) -> list[str]:
    lines = heading("Start-up", "-")
    if starts is None:
        return lines + [f"The start-up check has not been run on this record; `{STARTUP_COMMAND}` writes this "
                        "section.", ""]
    lines += [
        f"The supply ramps from 0 V to the corner's vdd in {RAMP * 1e6:g} us, and inp ramps to its level in the "
        f"same time. Every node starts at 0 V, so no current flows but the {BIAS * 1e9:g} nA into ibias. A "
        "source holds out at inp, so that the master-slave loop's start-up is seen on its own, and the "
        "integrator's own start-up is not part of this check.", "",
        "The operating point of each run is the integrator's own at full supply, with out free, as the tau "
        "bench and the margin check find it from the tau bench's start table. With out held at inp the output "
        "stage left its start values, and at ff_hot with inp at 0.8 V no operating point converged. A line has "
        f"settled when it stays within {BAND * 1000:g} mV of its operating point until the end of the run, which it "
        f"must do for the last {HOLD:.0%} of the run at least. Otherwise it has never settled, and the check "
        "fails.", "",
        f"The maximum step is 1 / (2 pi f_u) of the vctrl loop at the corner over {PER_TIME_CONSTANT}, with f_u "
        f"from the margin record above, and every run is {STEPS} maximum steps long. The truncation-error "
        "control shortens the steps where the lines move faster, as the vg loop does. The runs use gear "
        "integration, because the trapezoidal rule rang on the splitter's PTAT node at tt and stopped with a "
        "timestep too small.", ""]

    def settled(value: float | None) -> str:
        return NEVER if value is None else f"{value * 1000:.2f}"

    cells = [["Corner", "inp (V)", "vctrl (V)", "vg (V)", "vctrl settles (ms)", "vg settles (ms)", "Max step (us)",
              "Run length (ms)", "Time points", "Op run (s)", "Transient run (s)"]]
    for row in starts:
        cells.append([row.corner, f"{row.inp:g}", f"{row.targets['vctrl']:.4f}", f"{row.targets['vg']:.4f}",
                      settled(row.settled["vctrl"]), settled(row.settled["vg"]), f"{row.max_step_s * 1e6:.0f}",
                      f"{row.length_s * 1000:.0f}", str(row.points), f"{row.op_s:.0f}", f"{row.tran_s:.0f}"])
    lines += [*table(cells), ""]
    misses = start_misses(starts)
    if misses:
        lines += ["These never settle:", "", *[f"- {miss}" for miss in misses], ""]
    else:
        last = slowest(starts)
        gap = max(abs(row.ends[line] - row.targets[line]) for row in starts for line in LOOPS)
        lines += [f"Every run settles. The slowest is at {last.corner} with inp at {last.inp:g} V, where both lines "
                  f"are inside the band after {last.worst * 1000:.1f} ms, and every line ends within "
                  f"{gap * 1e6:.0f} uV of its operating point.", ""]
    return lines


def write_document(margin_record: Path, out: Path, start_record: Path | None = None,
                   cell: IntegratorCell | None = None) -> None:
    """The notes on both checks from their records; the start-up section says so where its record is absent."""
    cell = IntegratorCell() if cell is None else cell
    rows = read_margins(margin_record)
    starts = read_starts(start_record) if start_record is not None and start_record.is_file() else None
    bias = cell.bias
    lines = [f".. Generated by `{MARGIN_COMMAND}` and `{STARTUP_COMMAND}` from iguana_ladder/benches/loop_margin.py "
             "and loop_startup.py; do not edit.", "",
             *heading("Master-slave loop checks", "="),
             "The master-slave bias holds its copy of the slave OTA, the master, at a Gm of I_ms / dV_ref. Two "
             "loops do it:", "",
             "- The vctrl loop. The master's oa current meets the sense diode's copy of ob less I_ms at ka, a "
             f"high-impedance node that carries the CKA bank ({bias.loop_caps} pfet gates of W {bias.loop_cap[0]:g} "
             f"um and L {bias.loop_cap[1]:g} um). ka drives DRIVE, whose drain is vctrl, the gate line of both "
             "OTAs' tails.",
             "- The vg loop. A symmetrical amplifier, whose source-side inputs (LXA*, LXB*) are "
             f"{bias.servo_ratio} times wider than its well-side ones, drives the pairs' gate line vg so that the "
             "master's sources xa and xb sit a few UT under its wells.", "",
             f"We check both on the whole integrator schematic at code 0, with {BIAS * 1e9:g} nA into ibias, at the "
             f"sign-off corners ({', '.join(CORNERS)}). Run times are wall-clock seconds of each ngspice run on one "
             "thread, with up to three runs at once.", "",
             *margin_section(rows, starts, cell), *start_section(starts)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
