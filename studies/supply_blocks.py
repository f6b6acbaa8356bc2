import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches.division import BIAS  # noqa: E402
from iguana_ladder.benches.supply import CODES, LEVELS, POINTS, limit, over, worst  # noqa: E402
from iguana_ladder.benches.tau import OPTIONS, bench_lines, code_lines, read_start, start_lines  # noqa: E402
from iguana_ladder.blocks.integrator import IntegratorCell  # noqa: E402

COMMAND = "make study-supply-blocks"
NANO = 1e-9
MATCH = 1e-3  # relative, how far the blocks and ibias together may sit from the supply's current
KIT = "sky130_fd_pr__"


class SupplySplitError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    instance: str  # as the integrator's subcircuit names it
    label: str
    plan: str  # the plan's share in nA, as the plan gives it
    rows: str  # the plan's rows that it holds


BLOCKS = (
    Block("Xshiftout", "level shifter on out", "50", "one of four level shifters"),
    Block("Xshiftinp", "level shifter on inp", "50", "one of four level shifters"),
    Block("Xota", "slave OTA", "40", "one of two OTAs, and the splitter inputs and feeding mirrors"),
    Block("Xtrim", "side trim", "", "none"),
    Block("Xdrivers", "code drivers", "under 200", "code drivers, leakage at ff_hot"),
    Block("Xsplitter", "splitter", "", "none"),
    Block("Xoutstage", "output stage", "100", "output stage, two regulation amplifiers"),
    Block("Xcap", "capacitor array", "", "none"),
    Block("Xbias", "master-slave loop gm_bias", "170",
          "the master OTA, two of four level shifters and the error amplifier"),
    Block("Xdist", "bias distribution bias_dist", "400", "bias distribution and the dV_ref chain (I_R)"),
)
PLAN_TOTAL = "about 1000, target 2000"


# NETLIST

def split_supplies(netlist: str, top: str = "integrator") -> tuple[str, list[str]]:
    """A copy of the netlist whose top subcircuit feeds each instance with a vdd pin from a port
    of its own, named vdd_ and the instance, and the instances so fed, in netlist order."""
    lines, fed, inside, found = [], [], False, False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            if found:
                raise SupplySplitError(f"subcircuit {top} is defined twice")
            found = inside = True
            header = len(lines)
        elif inside and words[:1] == [".ends"]:
            inside = False
            lines[header] += " " + " ".join(f"vdd_{name.lower()}" for name in fed)
        elif inside and words:
            if not words[0].lower().startswith("x") or any("=" in word for word in words):
                raise SupplySplitError(f"{top}: {line!r} is not a bare subcircuit instance")
            if "vdd" in words[1:-1]:
                name = words[0]
                line = " ".join([name, *[f"vdd_{name.lower()}" if word == "vdd" else word for word in words[1:-1]],
                                 words[-1]])
                fed.append(name)
        lines.append(line)
    if not found or inside:
        raise SupplySplitError(f"the netlist holds no whole subcircuit {top}")
    if not fed:
        raise SupplySplitError(f"no instance of {top} has a vdd pin")
    return "\n".join(lines) + "\n", fed


def supply_lines(fed: list[str]) -> list[str]:
    return [f"VBLOCK{k} vdd vdd_{name.lower()} 0" for k, name in enumerate(fed)]


# DECK

def device_current(path: str, model: str) -> str:
    return f"abs(@m.{path}.m{KIT}{model}[id])"


def ir_lines(cell: IntegratorCell) -> list[str]:
    """I_R as the dV_ref chain's sink units and source strings carry it, in nA."""
    dist = cell.distribution
    sunk = " + ".join(device_current(f"xdut.xdist.xrsinkc{k}", "nfet_01v8_lvt") for k in range(dist.reference_units))
    sourced = " + ".join(device_current(f"xdut.xdist.xrsourcec{k}", "pfet_01v8_lvt") for k in range(dist.source_units))
    return [f"let value = 1e9 * ({sunk})", "echo ir_sunk_na = $&value",
            f"let value = 1e9 * ({sourced})", "echo ir_sourced_na = $&value"]


def deck(corner: spice.Corner) -> tuple[str, list[str]]:
    cell = IntegratorCell()
    netlist, fed = split_supplies(cell.spice(), cell.name)
    bench = bench_lines(cell)
    top = [k for k, line in enumerate(bench) if line.lower().startswith("xdut ")]
    if len(top) != 1:
        raise SupplySplitError("the bench lines hold no single Xdut")
    words = bench[top[0]].split()
    bench[top[0]] = " ".join([*words[:-1], *[f"vdd_{name.lower()}" for name in fed], words[-1]])
    lines = [f"* supply current of each integrator block at {corner.name}",
             spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             netlist, *bench, *supply_lines(fed), *start_lines(read_start()), OPTIONS, ".control"]
    for inp in LEVELS:
        lines += [f"alterparam vin = {inp:g}", "reset"]
        for code in CODES:
            lines += [*code_lines(code, cell.drivers.bits), "op", "let value = -1e9 * i(VDD)", "echo total_na = $&value"]
            for k in range(len(fed)):
                lines += [f"let value = 1e9 * i(VBLOCK{k})", f"echo block{k}_na = $&value"]
            lines += ir_lines(cell)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), fed


# RESULTS

@dataclass(frozen=True)
class Point:
    total: float  # nA from vdd
    blocks: dict[str, float]  # nA from each instance's vdd pin
    ir_sunk: float
    ir_sourced: float


def points(found: dict[str, list[float]], fed: list[str]) -> dict[tuple[float, int], Point]:
    """Each operating point's currents, in the deck's order; a figure printed too few or too many
    times, or blocks that do not add up to the supply's current, fail."""
    names = ["total_na", *[f"block{k}_na" for k in range(len(fed))], "ir_sunk_na", "ir_sourced_na"]
    for name in names:
        if len(found.get(name, [])) != len(POINTS):
            raise SupplySplitError(f"{name} is printed {len(found.get(name, []))} times, not {len(POINTS)}")
    result = {}
    for index, key in enumerate(POINTS):
        blocks = {name: found[f"block{k}_na"][index] for k, name in enumerate(fed)}
        total = found["total_na"][index]
        summed = sum(blocks.values()) + BIAS / NANO
        if not abs(summed - total) <= MATCH * abs(total):
            raise SupplySplitError(f"at {key} the blocks and ibias draw {summed:.2f} nA, the supply {total:.2f} nA")
        result[key] = Point(total, blocks, found["ir_sunk_na"][index], found["ir_sourced_na"][index])
    return result


def run(corner: spice.Corner, work: Path) -> dict[tuple[float, int], Point]:
    text, fed = deck(corner)
    return points(spice.run(text, work / corner.name, "supply_blocks"), fed)


# DOCUMENT

def heading(corner: str, inp: float, code: int) -> str:
    return f"{corner}, code {code}, inp {inp:g} V"


def table(corner: str, results: dict[tuple[float, int], Point], fed: list[str]) -> list[str]:
    blocks = {block.instance: block for block in BLOCKS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - current (nA)", "     - plan"]
    lines += [f"     - {heading(corner, inp, code)}" for inp, code in POINTS]
    rows = [(f"{blocks[name].label} ({name})" if name in blocks else name, blocks[name].plan if name in blocks else "",
             [results[key].blocks[name] for key in POINTS]) for name in fed]
    rows += [("ibias from the testbench", "", [BIAS / NANO for _ in POINTS]),
             ("vdd source (the bench's idd_ua)", PLAN_TOTAL, [results[key].total for key in POINTS]),
             ("I_R sunk (not a further share)", "100", [results[key].ir_sunk for key in POINTS]),
             ("I_R sourced (not a further share)", "", [results[key].ir_sourced for key in POINTS])]
    for label, plan, values in rows:
        lines += [f"   * - {label}", f"     - {plan}", *[f"     - {value:.1f}" for value in values]]
    return lines


def document(results: dict[str, dict[tuple[float, int], Point]], fed: list[str], ceiling: float) -> list[str]:
    totals = {(corner, *key): point.total / 1000 for corner, found in results.items() for key, point in found.items()}
    (corner, inp, code), greatest = worst(totals)
    misses = over(totals, ceiling)
    unfed = [block for block in BLOCKS if block.instance not in fed]
    lines = [
        f".. Generated by `{COMMAND}` from studies/supply_blocks.py; do not edit.",
        "",
        "Supply current by block",
        "=======================",
        "",
        "The integrator takes its whole supply current from vdd, the 10 nA reference on ibias included.",
        "Most of it is set by copies of that reference. The splitter's, the output stage's and the",
        "shifters' sinks sit on the ibias line directly, and bias_dist turns one copy of it into local",
        f"diodes for I_R and I_ms. I_R is {IntegratorCell().distribution.reference_units} units of the local "
        "diode, sourced into one end of R_comp",
        "and sunk from the other, so the bias distribution draws it twice.",
        "",
        "Method",
        "------",
        "",
        "We run the supply bench's operating points (codes 0 and 15, inp at 0.6 and 1.0 V, the trim word",
        "low, the tau bench's start values) at each corner on a copy of the integrator schematic in which",
        "every block instance with a vdd pin is fed from vdd through a 0 V source of its own. The product",
        "netlist is not changed. The blocks and ibias must add up to the current of the vdd source within",
        f"{100 * MATCH:g}%, or the study fails. I_R is also read as the summed drain current of its sink units",
        "and of its source strings. Both are part of the bias distribution's current, not a further share.",
        "",
        "The plan column splits the supply table of the architecture plan (iguana-ladder architecture,",
        "section Budgets, table Supply current) by block:",
        "",
        *[f"- {block.label}: {block.rows}" for block in BLOCKS if block.plan],
        "",
        "The plan gives the trim and the splitter (its amplifiers, bleeds and PTAT string) no share.",
    ]
    if unfed:
        lines += [f"The {', '.join(f'{block.label} ({block.instance})' for block in unfed)} has no vdd pin and "
                  "draws nothing from vdd."]
    lines += ["", "Results", "-------", ""]
    for name, found in results.items():
        lines += [*table(name, found, fed), ""]
    lines += [f"The supply_current row allows {ceiling:g} uA. The greatest supply current is {greatest:.3f} uA, "
              f"at {heading(corner, inp, code)}."]
    if misses:
        lines += ["It is over the row at " + "; ".join(f"{heading(*key)} ({totals[key]:.3f} uA)" for key in misses) + "."]
    else:
        lines += ["No point is over the row."]
    return lines + [""]


def main() -> None:
    parser = argparse.ArgumentParser(description="Supply current of each block of the integrator at the supply bench's points.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in spice.CORNERS])
    args = parser.parse_args()
    corners = [corner for corner in spice.CORNERS if corner.name in args.corners]
    if len(corners) != len(args.corners):
        parser.error(f"corners must be among {', '.join(corner.name for corner in spice.CORNERS)}")
    fed = split_supplies(IntegratorCell().spice())[1]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda corner: run(corner, args.work), corners))
    results = {corner.name: found for corner, found in zip(corners, done)}
    lines = document(results, fed, limit())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
