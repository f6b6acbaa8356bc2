import argparse
import dataclasses
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .loop_checks import (DOCUMENT, FREE, LOOPS, MARGIN_INPUT, MARGIN_RECORD, PRODUCT, START_RECORD, SWEEP, LoopError,
                          MarginRow, OutOfRange, check_log, combined, margin_misses, margins, read_sweep,
                          write_document, write_margins)
from .tau import OPTIONS, bench_lines, code_lines, read_start, start_lines

JOBS = 3


@dataclass(frozen=True)
class Break:
    """Where a loop is opened: the gate of every device whose name matches, off the node it sits on."""
    devices: str  # regular expression on the instance name in gm_bias
    node: str


# The vctrl loop opens between ka and the driver's gate, and the vg loop between the master's
# sources and the gate-line amplifier's source-side gates. Each break feeds only gates.
BREAKS = {"vctrl": (Break(r"XDRIVE", "ka"),),
          "vg": (Break(r"XLXA\d+", "xa"), Break(r"XLXB\d+", "xb"))}

# Changes to try on a loop that misses, smallest first, each a field of GmBiasCell. A larger
# LCAP barely moves the vg loop's margin, because the master's pair gates hold a pole of their
# own, so that loop's gain is cut at the amplifier's tail instead.
FIXES = {"vctrl": (("loop_caps", 5), ("loop_caps", 6), ("loop_caps", 8)),
         "vg": (("servo_tail_units", 1),)}


def label(field: str, value) -> str:
    text = "x".join(f"{item:g}" for item in value) if isinstance(value, tuple) else f"{value:g}"
    return f"{field}={text}"


def changed(cell: IntegratorCell, field: str, value) -> IntegratorCell:
    return dataclasses.replace(cell, bias=dataclasses.replace(cell.bias, **{field: value}))


# NETLIST

def probed(cell: IntegratorCell) -> str:
    """A copy of the integrator's netlist with a voltage and a current injection source at each break."""
    text = cell.spice()
    name = cell.bias.name
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    lines = text[start:end].splitlines()
    for loop, breaks in BREAKS.items():
        for cut in breaks:
            moved = f"{cut.node}_{loop}"
            found = 0
            for k, line in enumerate(lines):
                fields = line.split()
                if fields and re.fullmatch(cut.devices, fields[0]):
                    if fields[2] != cut.node:
                        raise LoopError(f"{fields[0]} has its gate on {fields[2]}, not {cut.node}")
                    fields[2] = moved
                    lines[k] = " ".join(fields)
                    found += 1
            if not found:
                raise LoopError(f"{name} has no device matching {cut.devices}")
            lines += [f"VINJ_{loop}_{cut.node} {moved} {cut.node} 0 ac 0",
                      f"IINJ_{loop}_{cut.node} 0 {moved} 0 ac 0"]
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def injection_lines(loop: str, prefix: str = "xdut.xbias.") -> list[str]:
    """Two sweeps, each writing its loop gain: T = -v(return) / v(drive) with the voltage sources
    on, and T = i(return) / i(drive) with the current sources on, summed over the loop's breaks."""
    breaks = BREAKS[loop]
    returns = " + ".join(f"v({prefix}{cut.node})" for cut in breaks)
    drives = " + ".join(f"v({prefix}{cut.node}_{loop})" for cut in breaks)
    currents = " + ".join(f"i(v.{prefix}vinj_{loop}_{cut.node})" for cut in breaks)
    lines = []
    for kind, letter, gain in (("voltage", "v", f"-({returns}) / ({drives})"),
                               ("current", "i", f"({currents}) / ({len(breaks)} - ({currents}))")):
        switch = [f"@{letter}.{prefix}{letter}inj_{loop}_{cut.node}[acmag]" for cut in breaks]
        lines += [*[f"alter {item}=1" for item in switch], f"ac {SWEEP}", f"let gain = {gain}",
                  f"wrdata {loop}_{kind}.txt gain", *[f"alter {item}=0" for item in switch]]
    return lines


def deck(cell: IntegratorCell, corner: spice.Corner, loop: str, drops: dict[str, dict[str, float]]) -> str:
    return "\n".join([
        f"* loop gain of the master-slave bias's {loop} loop at {corner.name}",
        spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}", f".param vdd={corner.vdd}",
        probed(cell), *bench_lines(cell, MARGIN_INPUT), *start_lines(drops), OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames", *code_lines(0, cell.drivers.bits),
        "alter @vinp[acmag]=0", *injection_lines(loop), "echo sweeps_done = 1", ".endc", ".end", ""])


# RUNS

def run(cell: IntegratorCell, name: str, corner: spice.Corner, loop: str, drops: dict[str, dict[str, float]],
        work: Path) -> MarginRow:
    folder = work / name / f"{corner.name}_{loop}"
    sweeps = [folder / f"{loop}_{kind}.txt" for kind in ("voltage", "current")]
    for sweep in sweeps:
        sweep.unlink(missing_ok=True)
    started = time.perf_counter()
    found = spice.run(deck(cell, corner, loop, drops), folder, "loop")
    seconds = time.perf_counter() - started
    spice.one(found, "sweeps_done")
    check_log(folder / "loop.log")
    voltage = read_sweep(sweeps[0])
    exact = combined(voltage, read_sweep(sweeps[1]))
    low_gain = abs(exact[0][1])
    try:
        return MarginRow(name, corner.name, loop, margins(exact), margins(voltage), low_gain, seconds)
    except OutOfRange:
        return MarginRow(name, corner.name, loop, None, None, low_gain, seconds)


def check(work: Path, cell: IntegratorCell | None = None, jobs: int = JOBS) -> list[MarginRow]:
    """Both loops of the product at every corner, then the first change that clears each loop that misses."""
    cell = IntegratorCell() if cell is None else cell
    drops = read_start()
    corners = {corner.name: corner for corner in spice.CORNERS}
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda case: run(cell, PRODUCT, corners[case[0]], case[1], drops, work),
                             [(corner, loop) for corner in corners for loop in LOOPS]))
        for loop in LOOPS:
            missed = [row for row in rows if row.loop == loop and margin_misses([row])]
            if not missed:
                continue
            judged = [row.corner for row in rows if row.loop == loop and (row.corner, loop) not in FREE]
            for field, value in FIXES[loop]:
                trial = list(pool.map(lambda corner: run(changed(cell, field, value), label(field, value),
                                                         corners[corner], loop, drops, work), judged))
                rows += trial
                if not margin_misses(trial):
                    break
    return rows


def main() -> None:
    parser = argparse.ArgumentParser(description="Phase margin of the master-slave bias's loops at every corner.")
    parser.add_argument("--work", type=Path, default=Path("build/loops_margin"))
    parser.add_argument("--record", type=Path, default=MARGIN_RECORD)
    parser.add_argument("--starts", type=Path, default=START_RECORD, help="the start-up record, for the document")
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    rows = check(args.work, jobs=args.jobs)
    write_margins(rows, args.record)
    write_document(args.record, args.out, args.starts)
    for row in rows:
        state = "out of range" if row.margins is None else (f"unity {row.margins.unity_hz:.4g} Hz, margin "
                                                            f"{row.margins.margin_deg:.1f} deg")
        print(f"{row.cell} {row.corner} {row.loop}: {state} ({row.run_s:.0f} s)")
    misses = margin_misses([row for row in rows if row.cell == PRODUCT])
    for miss in misses:
        print(f"MISS {miss}")
    if misses:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
