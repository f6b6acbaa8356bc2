import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..blocks.integrator import IntegratorCell
from .division import BIAS, StartError
from .tau_figures import CAP_FILE, CODES, FILE, INPUTS, TauFigureError, taus

START_TABLE = Path(__file__).resolve().parent / "tau_start.csv"
SWEEP = "dec 5 1e-3 100"  # points a decade, Hz
CORNERS = tuple(corner.name for corner in spice.CORNERS)
SUPPLY_SPLITS = (1.71, 1.89)  # V, between ss_cold's, tt's and ff_hot's supplies
INPUT_SPLITS = (0.7, 0.9)  # V, between the input levels
OUT_CHECK = 0.05  # V, how far out may sit from inp at a start value's operating point
JOBS = 4  # ngspice runs at once while the start values are found

# The loop nodes that every operating point starts from, below vdd. The splitter's are the
# division bench's; without the output stage's the first operating point takes gmin stepping.
SPLITTER_NODES = ("r4", "sa", "sb", *[f"xsplitter.{side}.{node}" for side in ("xa", "xb")
                                      for node in ("n1", "n2", "dis1", "dis2", "dis3")], "xsplitter.xptat.pg")
OUTSTAGE_NODES = ("oa", "ob", *[f"xoutstage.{node}" for node in ("ga", "gb", "y", "gm", "xi", "xo", "co", "cs", "vc",
                                                                 "pbias")])
OTA_NODES = ("cs", "xa", "xb", "ga", "gb", "da", "db", "bm", "nda", "ndb", "noa", "nob", "pa", "pb", "pda", "pdb")
BIAS_NODES = ("vctrl", "vg", "ims", "rtop", "rbottom", "sense",
              *[f"xbias.{node}" for node in ("mid", "wa", "wb", "xa", "xb", "ka", "dl", "lp", "lm", "ly", "lt", "bd", "bt", "kick")],
              *[f"xdist.{node}" for node in ("rd", "md", "cd", "nb", "nm")])
CORE_NODES = ("out", *[f"xdut.{node}" for node in ("wella", "wellb", *BIAS_NODES, *SPLITTER_NODES, *OUTSTAGE_NODES,
                                                       *[f"xota.{node}" for node in OTA_NODES],
                                                       *[f"xbias.xmaster.{node}" for node in OTA_NODES
                                                         if node not in ("xa", "xb")])])
# Nodes that follow the input, which a seed for another input level moves with it.
INPUT_NODES = ("out", *[f"xdut.{node}" for node in ("wella", "wellb", "vg", "rtop", "rbottom", "xbias.mid", "xbias.wa",
                                                       "xbias.wb", "xbias.xa", "xbias.xb", "xbias.lt", "xbias.bt",
                                                       *[f"{ota}.{node}" for ota in ("xota", "xbias.xmaster")
                                                         for node in ("cs", "ga", "gb", "bm")],
                                                       "xota.xa", "xota.xb")])


# START VALUES
# Sign-off sets vdd for each corner, 1.62, 1.8 and 1.98 V, so the deck picks a corner's start
# values by it, and those of the input level by vin. With the master-slave loop in place, nodesets
# on the core nodes alone left ss_cold and ff_hot in minutes of gmin stepping even from their own
# solution. Nodesets on every node converged, but each point took five times as long, and the
# trim's nodes alone were enough: its parked mirror and idle units sit on nodes that only
# junction leakage defines. A node that codes 0 and 15 move apart carries no nodeset.
NODESET_GROUPS = ("xdut.xtrim.",)
CODE_SPREAD = 0.02  # V
NODE = re.compile(r"^\s*(out|xdut\.[a-z0-9_.]+)\s*=\s*(\S+)\s*$")
DROP_RANGE = (-0.5, 2.5)  # V
MARKER = "nodelist"  # printed before each list of node voltages

def column(corner: str, inp: float) -> str:
    return f"{corner}_{inp:g}"


COLUMNS = tuple(column(corner, inp) for corner in CORNERS for inp in INPUTS)


def read_table(path: Path, columns: tuple[str, ...], target: str) -> dict[str, dict[str, float]]:
    """Drops below vdd of the start nodes in each column; a missing, short or garbled table, or
    one without every core node, fails."""
    if not path.is_file():
        raise StartError(f"{path} does not exist; run make {target}")
    header = "node," + ",".join(columns)
    drops = {name: {} for name in columns}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line == header:
            continue
        node, *fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns):
            raise StartError(f"{path}, line {number}: {line!r} is not a node and a drop in each column")
        low, high = DROP_RANGE
        if not NODE.match(f"{node} = 0") or node in drops[columns[0]] or not all(low < value < high for value in values):
            raise StartError(f"{path}, line {number}: {line!r} is unknown, repeated or out of range")
        for name, value in zip(columns, values):
            drops[name][node] = value
    missing = [node for node in CORE_NODES if node not in drops[columns[0]]]
    if missing:
        raise StartError(f"{path} lacks {', '.join(missing)}")
    return drops


def write_table(drops: dict[str, dict[str, float]], path: Path, comment: str) -> None:
    columns = tuple(drops)
    nodes = list(drops[columns[0]])
    if any(list(drops[name]) != nodes for name in columns):
        raise StartError("the columns do not hold the same nodes")
    lines = [comment, "node," + ",".join(columns)]
    lines += [f"{node}," + ",".join(f"{drops[name][node]:.6f}" for name in columns) for node in nodes]
    path.write_text("\n".join(lines) + "\n")


def start_comment(target: str, module: str, where: str) -> str:
    return (f"# Generated by `make {target}` from iguana_ladder/benches/{module}.py: drops below vdd of the "
            f"integrator's nodes that codes 0 and 15 share, {where}.")


def read_start(path: Path = START_TABLE) -> dict[str, dict[str, float]]:
    return read_table(path, COLUMNS, "tau-start")


def write_start(drops: dict[str, dict[str, float]], path: Path = START_TABLE) -> None:
    write_table({name: drops[name] for name in COLUMNS}, path,
                start_comment("tau-start", "tau", "at code 0, each corner and each input level"))


def node_voltages(log: str) -> list[dict[str, float]]:
    """Every node's voltage of each 'print all' in a log, in order."""
    found: list[dict[str, float]] = []
    for line in log.splitlines():
        if line.strip() == f"{MARKER} = 1":
            found.append({})
            continue
        match = NODE.match(line)
        if match and found:
            try:
                found[-1][match[1]] = float(match[2])
            except ValueError:
                raise StartError(f"unparsed node line: {line.strip()}") from None
    return found


# DECKS

def bench_lines(cell: IntegratorCell, inp: float = INPUTS[0]) -> list[str]:
    codes = " ".join(f"code{k}" for k in range(cell.drivers.bits))
    trims = " ".join(f"trim{k}" for k in range(cell.trim.bits + 1))
    return [
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"IBIAS vdd ibias {BIAS:g}",
        f".param vin={inp:g}",
        "VINP inp 0 {vin} ac 1",
        "",
        "* code bits, each switched between vss and vdd by its gain, and trim bits low",
        "* An operating point took gmin stepping with the bits from behavioural sources on a word.",
        *[f"ECODE{k} code{k} 0 vdd 0 0" for k in range(cell.drivers.bits)],
        *[f"VTRIM{k} trim{k} 0 0" for k in range(cell.trim.bits + 1)],
        "",
        f"Xdut vdd vss inp out {codes} ibias {trims} {cell.name}",
        "",
    ]


def start_lines(drops: dict[str, dict[str, float]]) -> list[str]:
    """A nodeset for each node, its value picked by vdd and vin.

    The values stand in each expression as numbers. With a parameter for each value the deck
    held about ten thousand, and ngspice took 15 s more at every operating point to evaluate
    the nodesets."""
    def by_input(corner: str, node: str) -> str:
        first, middle, last = (f"{drops[column(corner, inp)][node]:.6f}" for inp in INPUTS)
        return f"(vin < {INPUT_SPLITS[0]} ? {first} : (vin < {INPUT_SPLITS[1]} ? {middle} : {last}))"

    typical, low, high = CORNERS
    lines = ["* START VALUES"]
    for node in drops[COLUMNS[0]]:
        lines.append(f".nodeset v({node})={{vdd - (vdd < {SUPPLY_SPLITS[0]} ? {by_input(low, node)} : "
                     f"(vdd < {SUPPLY_SPLITS[1]} ? {by_input(typical, node)} : {by_input(high, node)}))}}")
    return lines


# An operating point from the start values takes 40 to 230 iterations, and past ngspice's
# default limit of 100 it fell into a minute of gmin stepping. With the master-slave loop in
# place, ff_hot fell into two minutes of it at 1e-16 S even from its own solution, and at
# 1e-15 S converged in 10 s. KLU spends no time reordering at each analysis, a third of every
# point's time with the default solver.
GMIN = 1e-15  # S
OPTIONS = f".option gmin={GMIN:g} abstol=1e-17 reltol=1e-4 klu itl1=1000"


def code_lines(code: int, bits: int) -> list[str]:
    return [f"alter ECODE{k} gain = {code >> k & 1}" for k in range(bits)]


def master_lines(cell: IntegratorCell) -> list[str]:
    """The master's a Gm from its output currents and dV_ref at the operating point.

    The output devices are named as in the schematic, so this needs the schematic netlist."""
    ota = cell.bias.master
    last = f"_{ota.mirror_series - 1}" if ota.mirror_series > 1 else ""

    def current(side):
        return " + ".join(f"@m.xdut.xbias.xmaster.xpo{side}{k}{last}.msky130_fd_pr__pfet_01v8_lvt[id]"
                          for k in range(ota.mirror_units))

    return [f"let master = abs(({current('b')}) - ({current('a')})) / (v(xdut.rtop) - v(xdut.rbottom)) * 1e9",
            "echo gm_master_na_per_v = $&master"]


def gmin_options(gmin: float = GMIN) -> str:
    return OPTIONS.replace(f"gmin={GMIN:g}", f"gmin={gmin:g}")


def tau_deck(cell: IntegratorCell | None = None, drops: dict[str, dict[str, float]] | None = None,
             gmin: float = GMIN) -> str:
    """AC from inp to out at every code and input level, each sweep written for the post script,
    with a copy of the capacitor array's current and the master's Gm at each input level."""
    cell = IntegratorCell() if cell is None else cell
    drops = read_start() if drops is None else drops
    lines = [
        "* tau bench of the integrator",
        "* Generated by `make tau-bench` from iguana_ladder/benches/tau.py and the start-value table.",
        "",
        *bench_lines(cell),
        "* copy of the capacitor array, for the slave's Gm",
        f"VCAP capcopy 0 0 ac 1",
        f"XCAPCOPY capcopy 0 {cell.capacitor.name}",
        "",
        *start_lines(drops),
        gmin_options(gmin),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for inp in INPUTS:
        # Every analysis's plot is dropped once written: kept, they grew one run past 5 GB.
        lines += ["", f"alterparam vin = {inp:g}", "reset", *code_lines(0, cell.drivers.bits), "op",
                  *master_lines(cell), "destroy all"]
        for code in CODES:
            lines += [*code_lines(code, cell.drivers.bits), f"ac {SWEEP}", f"wrdata {FILE.format(inp=inp, code=code)} v(out)"]
            if code == CODES[0]:
                lines.append(f"wrdata {CAP_FILE.format(inp=inp)} i(vcap)")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def start_deck(cell: IntegratorCell, corner: spice.Corner, inp: float, seed: dict[str, float] | None,
               celsius: float | None = None) -> str:
    """Operating points at codes 0 and 15, from the seed's drops where given, each followed by
    every node's voltage."""
    nodesets = [] if seed is None else [f".nodeset v({node})={{vdd - {drop:.6f}}}" for node, drop in seed.items()]
    celsius = corner.temp if celsius is None else celsius
    lines = ["* start values of the integrator's benches", spice.kit_corner(corner.process, corner.passives),
             f".temp {celsius:g}", f".param vdd={corner.vdd}", cell.spice(),
             *bench_lines(cell, inp), *nodesets, OPTIONS, ".control"]
    for code in (0, CODES[-1]):
        lines += [*code_lines(code, cell.drivers.bits), "op", f"echo {MARKER} = 1", "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_drops(log: str, vdd: float, inp: float, where: str,
                  groups: tuple[str, ...] = NODESET_GROUPS) -> dict[str, float]:
    """Drops of the nodes that codes 0 and 15 share, from a start deck's log.

    From scratch the operating point can end on a false state after every stepping fails, so
    out must sit within OUT_CHECK of inp and every core node inside the supply.
    """
    points = node_voltages(log)
    if len(points) != 2:
        raise StartError(f"the start run at {where} printed {len(points)} node lists, not 2")
    first, last = points
    missing = [node for node in CORE_NODES if node not in first]
    if missing:
        raise StartError(f"the start run at {where} printed no {', '.join(missing[:3])}")
    out = first["out"]
    if abs(out - inp) > OUT_CHECK:
        raise StartError(f"the operating point at {where} puts out at {out:.3f} V, not on inp")
    outside = [node for node in CORE_NODES if not 0 < first[node] < vdd]
    if outside:
        raise StartError(f"the operating point at {where} puts {', '.join(outside)} outside the supply")
    return {node: vdd - value for node, value in first.items()
            if node in CORE_NODES or (node.startswith(groups) and node in last
                                      and abs(last[node] - value) < CODE_SPREAD)}


def common(found: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """The columns cut to the nodes that every one of them holds, in the first one's order."""
    nodes = [node for node in next(iter(found.values())) if all(node in drops for drops in found.values())]
    return {name: {node: drops[node] for node in nodes} for name, drops in found.items()}


def moved(drops: dict[str, float], inp: float, to: float) -> dict[str, float]:
    """A seed for another input level: the nodes that follow the input move with it."""
    return {node: drop - (to - inp if node in INPUT_NODES else 0) for node, drop in drops.items()}


def make_start(work: Path, seed: dict[str, dict[str, float]] | None = None) -> dict[str, dict[str, float]]:
    """Start values at every corner and input level, each from its own column of a table where
    one is given, or else at tt and the middle input from scratch and from those elsewhere.

    From scratch the operating point can end on a false state after every stepping fails, so
    out must sit within OUT_CHECK of inp and every drop inside the supply.
    """
    cell = IntegratorCell()
    corners = {corner.name: corner for corner in spice.CORNERS}
    middle = INPUTS[1]

    def solve(job: tuple[str, float, dict[str, float] | None]) -> dict[str, float]:
        name, inp, start = job
        corner = corners[name]
        folder = work / column(name, inp)
        spice.run(start_deck(cell, corner, inp, start), folder, "tau_start")
        return settled_drops((folder / "tau_start.log").read_text(), corner.vdd, inp, f"{name} and {inp:g} V")

    def solve_or_retry(job: tuple[str, float, dict[str, float] | None, dict[str, float]]) -> dict[str, float]:
        name, inp, start, fallback = job
        if start is not None:
            try:
                return solve((name, inp, start))
            except StartError:
                pass
        return solve((name, inp, fallback))

    def own(name: str, inp: float) -> dict[str, float] | None:
        return None if seed is None else seed[column(name, inp)]

    # A start that lands on a false state is tried again from the neighbouring solution.
    typical = CORNERS[0]
    if seed is not None:
        with ThreadPoolExecutor(JOBS) as pool:
            jobs = [(name, inp, own(name, inp)) for name in CORNERS for inp in INPUTS]
            found = dict(zip((column(name, inp) for name, inp, _ in jobs), pool.map(solve, jobs)))
        return common({name: found[name] for name in COLUMNS})
    found = {column(typical, middle): solve((typical, middle, own(typical, middle)))}
    with ThreadPoolExecutor(4) as pool:
        jobs = [(name, middle, own(name, middle), found[column(typical, middle)]) for name in CORNERS[1:]]
        for (name, inp, *_), drops in zip(jobs, pool.map(solve_or_retry, jobs)):
            found[column(name, inp)] = drops
        jobs = [(name, inp, own(name, inp), moved(found[column(name, middle)], middle, inp))
                for name in CORNERS for inp in INPUTS if inp != middle]
        for (name, inp, *_), drops in zip(jobs, pool.map(solve_or_retry, jobs)):
            found[column(name, inp)] = drops
    return common({name: found[name] for name in COLUMNS})


# RECORD

def record(folder: Path, out: Path, command: str, corners: tuple[str, ...] = CORNERS) -> None:
    """tau of every code and input level from each corner's sweeps under a sign-off folder."""
    lines = [f"# tau of the tau bench from `{command}`,",
             "# written by `python -m iguana_ladder.benches.tau record` from each corner's sweep files.",
             "corner,inp,code,tau_s"]
    for corner in corners:
        lines += [f"{corner},{inp:g},{code},{value:.6g}" for (inp, code), value in taus(folder / corner).items()]
    out.write_text("\n".join(lines) + "\n")


def corner_deck(deck: str, corner: spice.Corner, cell: IntegratorCell | None = None) -> str:
    """A bench deck with the models and cells that sign-off would add at a corner."""
    cell = IntegratorCell() if cell is None else cell
    title, body = deck.split("\n", 1)
    return "\n".join([title, spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}",
                      f".param vdd={corner.vdd}", cell.spice(), body])


def gmin_record(out: Path, gmin: float, work: Path, corners: tuple[str, ...] = ("tt", "ss_cold")) -> None:
    """tau of every code and input level with the deck's gmin changed, at some corners."""
    chosen = [corner for corner in spice.CORNERS if corner.name in corners]
    deck = tau_deck(gmin=gmin)

    def run(corner: spice.Corner) -> dict[tuple[float, int], float]:
        spice.run(corner_deck(deck, corner), work / corner.name, "tau")
        return taus(work / corner.name)

    with ThreadPoolExecutor(len(chosen)) as pool:
        found = dict(zip((corner.name for corner in chosen), pool.map(run, chosen)))
    lines = [f"# tau of the tau bench with the deck's gmin at {gmin:g} S, from `make tau-gmin`,",
             "# written by `python -m iguana_ladder.benches.tau gmin` from each corner's sweep files.",
             "corner,inp,code,tau_s"]
    for name, values in found.items():
        lines += [f"{name},{inp:g},{code},{value:.6g}" for (inp, code), value in values.items()]
    out.write_text("\n".join(lines) + "\n")


def read_record(path: Path) -> dict[tuple[str, float, int], float]:
    if not path.is_file():
        raise TauFigureError(f"{path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line.startswith("corner,"):
            continue
        try:
            corner, inp, code, value = line.split(",")
            key, value = (corner, float(inp), int(code)), float(value)
        except ValueError:
            raise TauFigureError(f"{path}, line {number}: {line!r} is not a corner, input, code and tau") from None
        if key in found or corner not in CORNERS or not value > 0:
            raise TauFigureError(f"{path}, line {number}: {line!r} is repeated, unknown or not positive")
        found[key] = value
    return found


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the tau bench or its start values.")
    commands = parser.add_subparsers(dest="action", required=True)
    deck = commands.add_parser("deck", help="write the bench")
    deck.add_argument("out", type=Path)
    start = commands.add_parser("start", help="write the start-value table from operating points at every corner and input")
    start.add_argument("--work", type=Path, default=Path("build/sizing/tau_start"))
    start.add_argument("--out", type=Path, default=START_TABLE)
    recorder = commands.add_parser("record", help="tabulate tau from a sign-off folder's corner runs")
    recorder.add_argument("folder", type=Path, help="the bench's folder, holding one folder a corner")
    recorder.add_argument("out", type=Path)
    recorder.add_argument("--command", required=True, help="the command that made the runs, for the table's header")
    recorder.add_argument("--corners", nargs="+", default=list(CORNERS))
    finer = commands.add_parser("gmin", help="tabulate tau at another gmin, at tt and ss_cold")
    finer.add_argument("out", type=Path)
    finer.add_argument("--gmin", type=float, required=True)
    finer.add_argument("--work", type=Path, default=Path("build/tau_gmin"))
    args = parser.parse_args()
    if args.action == "record":
        record(args.folder, args.out, args.command, tuple(args.corners))
    elif args.action == "gmin":
        gmin_record(args.out, args.gmin, args.work)
    elif args.action == "deck":
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(tau_deck())
    else:
        seed = read_start(args.out) if args.out.is_file() else None
        write_start(make_start(args.work, seed), args.out)


if __name__ == "__main__":
    main()
