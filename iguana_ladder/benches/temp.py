import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .division import StartError
from .mim import NetlistError, environment
from .tau import (NODESET_GROUPS, OPTIONS, SWEEP, bench_lines, code_lines, common, read_table, settled_drops, start_comment,
                  start_deck, write_table)
from .tau_figures import TauFigureError
from .temp_figures import (CODES, FILE, INPUT, RCOMP_FILE, RCOMP_TEST, REFERENCE, TEMPERATURES, column, figures,
                           read_record_lines)

START_TABLE = Path(__file__).resolve().parent / "temp_start.csv"


# START VALUES
# ngspice's HSPICE mode solves each point from its nodesets, so every temperature has its own,
# found from its neighbour's solution outwards from 27 C.

COLUMNS = tuple(column(celsius) for celsius in TEMPERATURES)


def read_start(path: Path = START_TABLE) -> dict[str, dict[str, float]]:
    return read_table(path, COLUMNS, "temp-start")


WHERE = "at tt, code 0 and inp of 0.8 V, at each temperature"
# At 85 and 100 C the tau bench's nodesets left the first point in minutes of gmin stepping from
# its own solution, and so did any one block's nodes beside them. Those of the master-slave loop
# and the slave OTA together converged, with the bias distribution's and the output stage's.
GROUPS = (*NODESET_GROUPS, "xdut.xbias.", "xdut.xota.", "xdut.xdist.", "xdut.xoutstage.")


def rcomp_lines(cell: IntegratorCell) -> list[str]:
    """A copy of R_comp, as the cell draws it, across a bench source."""
    return ["* copy of R_comp", f"VRCOMP rcomp 0 0 ac {RCOMP_TEST:g}",
            *cell.bias.half("rcomp", "rcompmid", "RCA"), *cell.bias.half("rcompmid", "0", "RCB")]


# DECKS
# One deck a temperature, each in its own ngspice at once. A single deck had to pick its
# nodesets by a parameter, and with 804 of them as expressions a point took about 14 s.

def temperature_deck(header: list[str], celsius: float, drops: dict[str, float],
                     cell: IntegratorCell | None = None) -> str:
    """AC from inp to out at every code at one temperature, and the current of R_comp's copy."""
    cell = IntegratorCell() if cell is None else cell
    lines = [f"* temperature bench of the integrator at {celsius:g} C", *header, "",
             *bench_lines(cell, INPUT), *rcomp_lines(cell), "",
             *[f".nodeset v({node})={{vdd - {drop:.6f}}}" for node, drop in drops.items()],
             OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", f"set temp = {celsius:g}"]
    for code in CODES:
        lines += [*code_lines(code, cell.drivers.bits), f"ac {SWEEP}",
                  f"wrdata {FILE.format(celsius=celsius, code=code)} v(out)"]
        if code == CODES[0]:
            lines.append(f"wrdata {RCOMP_FILE.format(celsius=celsius)} i(vrcomp)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(header: list[str], folder: Path, drops: dict[str, dict[str, float]] | None = None) -> list[tuple[str, float]]:
    """Every temperature's deck in a folder of its own, all at once, and the bench's figures."""
    drops = read_start() if drops is None else drops
    cell = IntegratorCell()

    def one(celsius: float) -> None:
        spice.run(temperature_deck(header, celsius, drops[column(celsius)], cell), folder / column(celsius), "temp")

    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        list(pool.map(one, TEMPERATURES))
    return figures(folder)


def signoff_run() -> int:
    """The bench as sign-off runs it, on its header and netlist, printing the figures."""
    try:
        header = [f".include {Path(environment('SIGNOFF_HEADER')).resolve()}",
                  f".include {Path(environment('SIGNOFF_NETLIST')).resolve()}"]
        found = run(header, Path(environment("SIGNOFF_DIR")))
    except (StartError, NetlistError, spice.SpiceError, TauFigureError, OSError) as error:
        print(f"temp: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


def make_start(work: Path, seed: dict[str, float]) -> dict[str, dict[str, float]]:
    """Start values at each temperature, from 27 C outwards, each from its neighbour's."""
    cell = IntegratorCell()
    corner = spice.CORNERS[0]
    found: dict[str, dict[str, float]] = {}

    every: dict[str, dict[str, float]] = {}

    def solve(celsius: float, start: dict[str, float]) -> dict[str, float]:
        folder = work / column(celsius)
        spice.run(start_deck(cell, corner, INPUT, start, celsius), folder, "temp_start")
        log = (folder / "temp_start.log").read_text()
        every[column(celsius)] = settled_drops(log, corner.vdd, INPUT, f"{celsius:g} C", groups=("xdut.",))
        return settled_drops(log, corner.vdd, INPUT, f"{celsius:g} C", groups=GROUPS)

    # Each temperature starts from every node of its neighbour's solution. From the bench's own
    # nodes alone, 85 C from 50 C's values took over ten minutes of gmin stepping.
    found[column(REFERENCE)] = solve(REFERENCE, seed)
    below = sorted((t for t in TEMPERATURES if t < REFERENCE), reverse=True)
    above = sorted(t for t in TEMPERATURES if t > REFERENCE)
    for run in (below, above):
        previous = column(REFERENCE)
        for celsius in run:
            found[column(celsius)] = solve(celsius, every[previous])
            previous = column(celsius)
    return common({name: found[name] for name in COLUMNS})


# RECORD

def record(folder: Path, out: Path, command: str) -> None:
    """The bench's figures from a run folder, for the tests' hand checks."""
    lines = [f"# figures of the temperature bench from `{command}`,",
             "# written by `python -m iguana_ladder.benches.temp record` from the run's sweep files.",
             "figure,index,value"]
    counts: dict[str, int] = {}
    for name, value in figures(folder):
        index = counts.get(name, 0)
        counts[name] = index + 1
        lines.append(f"{name},{index},{value:.6g}")
    out.write_text("\n".join(lines) + "\n")


def read_record(path: Path) -> dict[str, list[float]]:
    return read_record_lines(path)


def main() -> None:
    parser = argparse.ArgumentParser(description="Run the temperature bench, or write its start values.")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("run", help="run the bench in sign-off's folder, on its header and netlist")
    start = commands.add_parser("start", help="write the start-value table from operating points at each temperature")
    start.add_argument("--work", type=Path, default=Path("build/sizing/temp_start"))
    start.add_argument("--out", type=Path, default=START_TABLE)
    recorder = commands.add_parser("record", help="tabulate the figures of a sign-off run folder")
    recorder.add_argument("folder", type=Path)
    recorder.add_argument("out", type=Path)
    recorder.add_argument("--command", required=True)
    args = parser.parse_args()
    if args.action == "run":
        sys.exit(signoff_run())
    elif args.action == "record":
        record(args.folder, args.out, args.command)
    else:
        from .tau import column as tau_column, read_start as read_tau_start
        seed = read_tau_start()[tau_column("tt", INPUT)]
        write_table(make_start(args.work, seed), args.out, start_comment("temp-start", "temp", WHERE))


if __name__ == "__main__":
    main()
