import argparse
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .division import BIAS
from .loop_checks import (DOCUMENT, LOOPS, MARGIN_RECORD, PER_TIME_CONSTANT, PRODUCT, RAMP, START_INPUTS,
                          START_RECORD, STEPS, LoopError, NeverSettled, StartRow, check_log, read_margins,
                          read_trace, settling_time, start_misses, write_document, write_starts)
from .tau import OPTIONS, code_lines, read_start, start_lines
from .tau import bench_lines as tau_bench_lines

JOBS = 3
# The trapezoidal rule rang on the splitter's PTAT node at tt and stopped with a timestep too
# small. Gear's damping gets through.
TRAN_OPTIONS = f"{OPTIONS} method=gear"


def max_step(unity_hz: float) -> float:
    """The vctrl loop settles with a time constant near 1 / (2 pi f_u)."""
    if not unity_hz > 0:
        raise LoopError(f"no step from a unity-gain frequency of {unity_hz} Hz")
    return 1 / (2 * math.pi * unity_hz * PER_TIME_CONSTANT)


def bench_lines(cell: IntegratorCell, inp: float) -> list[str]:
    """Supply and input ramped from zero, the bias current from the start, and out held at inp."""
    codes = " ".join(f"code{k}" for k in range(cell.drivers.bits))
    trims = " ".join(f"trim{k}" for k in range(cell.trim.bits + 1))
    return [
        f"VDD vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "VSS vss 0 0",
        f"IBIAS vdd ibias {BIAS:g}",
        f".param vin={inp:g}",
        f"VINP inp 0 pwl(0 0 {RAMP:g} {{vin}})",
        "VHOLD out inp 0",
        *[f"VCODE{k} code{k} 0 0" for k in range(cell.drivers.bits)],
        *[f"VTRIM{k} trim{k} 0 0" for k in range(cell.trim.bits + 1)],
        f"Xdut vdd vss inp out {codes} ibias {trims} {cell.name}",
    ]


def op_deck(cell: IntegratorCell, corner: spice.Corner, inp: float, drops: dict[str, dict[str, float]]) -> str:
    """The integrator's own operating point, out free, as the tau bench and the margin check take it.

    With out held at inp the output stage leaves its start values, and at ff_hot with inp at
    0.8 V neither gmin nor source stepping found a solution."""
    return "\n".join([
        f"* operating point of the master-slave bias at {corner.name}, inp at {inp:g} V",
        spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}", f".param vdd={corner.vdd}",
        cell.spice(), *tau_bench_lines(cell, inp), *start_lines(drops), OPTIONS, ".control",
        *code_lines(0, cell.drivers.bits), "op", *[f"echo {line} = $&v(xdut.{line})" for line in LOOPS],
        ".endc", ".end", ""])


def tran_deck(cell: IntegratorCell, corner: spice.Corner, inp: float, step: float) -> str:
    return "\n".join([
        f"* start-up of the master-slave bias at {corner.name}, inp at {inp:g} V",
        spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}", f".param vdd={corner.vdd}",
        cell.spice(), *bench_lines(cell, inp), TRAN_OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.6g} {STEPS * step:.6g} 0 {step:.6g}",
        "wrdata start.txt v(xdut.vctrl) v(xdut.vg)", "echo tran_done = 1", ".endc", ".end", ""])


def run(cell: IntegratorCell, corner: spice.Corner, inp: float, unity_hz: float,
        drops: dict[str, dict[str, float]], work: Path) -> StartRow:
    folder = work / f"{corner.name}_{inp:g}"
    started = time.perf_counter()
    found = spice.run(op_deck(cell, corner, inp, drops), folder / "op", "op")
    op_s = time.perf_counter() - started
    check_log(folder / "op" / "op.log")
    targets = {line: spice.one(found, line) for line in LOOPS}

    # A trace left by an earlier run must not stand in for this one's.
    trace = folder / "tran" / "start.txt"
    trace.unlink(missing_ok=True)
    step = max_step(unity_hz)
    started = time.perf_counter()
    spice.one(spice.run(tran_deck(cell, corner, inp, step), folder / "tran", "tran"), "tran_done")
    tran_s = time.perf_counter() - started
    times, lines = read_trace(trace)
    settled = {}
    for line in LOOPS:
        try:
            settled[line] = settling_time(times, lines[line], targets[line])
        except NeverSettled as error:
            print(f"{corner.name} at {inp:g} V: {line} {error}")
            settled[line] = None
    ends = {line: lines[line][-1] for line in LOOPS}
    return StartRow(corner.name, inp, targets, ends, settled, step, times[-1], len(times), op_s, tran_s)


def check(work: Path, margin_record: Path = MARGIN_RECORD, cell: IntegratorCell | None = None,
          jobs: int = JOBS) -> list[StartRow]:
    cell = IntegratorCell() if cell is None else cell
    margins = read_margins(margin_record)
    drops = read_start()
    cases = []
    for corner in spice.CORNERS:
        row = margins[PRODUCT, corner.name, "vctrl"]
        if row.margins is None:
            raise LoopError(f"the vctrl loop is out of range at {corner.name}, so it has no unity-gain frequency")
        cases += [(corner, inp, row.margins.unity_hz) for inp in START_INPUTS]
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda case: run(cell, *case, drops, work), cases))


def main() -> None:
    parser = argparse.ArgumentParser(description="Start-up of the master-slave bias from zero at every corner.")
    parser.add_argument("--work", type=Path, default=Path("build/loops_startup"))
    parser.add_argument("--margins", type=Path, default=MARGIN_RECORD)
    parser.add_argument("--record", type=Path, default=START_RECORD)
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    rows = check(args.work, args.margins, jobs=args.jobs)
    write_starts(rows, args.record)
    write_document(args.margins, args.out, args.record)
    for row in rows:
        times = ", ".join(f"{line} {'never' if row.settled[line] is None else f'{row.settled[line] * 1000:.2f} ms'}"
                          for line in LOOPS)
        print(f"{row.corner} at {row.inp:g} V: {times} (op {row.op_s:.0f} s, tran {row.tran_s:.0f} s)")
    misses = start_misses(rows)
    for miss in misses:
        print(f"MISS {miss}")
    if misses:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
