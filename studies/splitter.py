"""Division error and drain margins of the three-section splitter on the kit's models."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.primitives.mos import junctions  # noqa: E402
from iguana_ladder.sizing.division import SPLITTER, SteeredSection  # noqa: E402

DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
CODES = range(16)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (Corner("tt", "tt", 1.80, 27), Corner("ss_cold", "ss", 1.62, 0), Corner("ff_hot", "ff", 1.98, 85))


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_Q * (temp + 273.15)


@dataclass(frozen=True)
class Design:
    w: float = 1.0  # um, unit
    l: float = 8.0
    margin: float = 0.12  # V, source to drain of every section
    feed: float = 0.15  # V, left to the feeding mirror under vdd
    shared: bool = False  # units share their diffusion strips, as fingers do



def unit(name: str, drain: str, gate: str, source: str, design: Design) -> str:
    line = f"X{name} {drain} {gate} {source} vdd {DEVICE} w={design.w:g} l={design.l:g}"
    return line + junctions(design.w, design.shared)


def steered(index: int, section: SteeredSection, source: str, gate: str, output: str,
            design: Design) -> list[str]:
    """A steered section: fixed units to the output, each group on a drain that the bench steers.

    A group's drain is held at the output, or at the output plus the discard offset, and its
    current is handed to the output node only while it is steered there. This is the drain
    steering of the cell in DC, without switches, whose off resistance would leak into the
    pA branches.
    """
    lines = [unit(f"S{index}F{k}", output, gate, source, design) for k in range(section.fixed)]
    for g, count in enumerate(section.groups):
        node, select = f"d{index}_{g}", f"sel{index}_{g}"
        lines += [unit(f"S{index}G{g}U{k}", node, gate, source, design) for k in range(count)]
        lines += [f"V{select} {select} 0 1",
                  f"VS{index}_{g} {node} h{index}_{g} 0",
                  f"BH{index}_{g} h{index}_{g} 0 V = v({output}) + v(off{index}) * (1 - v({select}))",
                  f"BI{index}_{g} 0 {output} I = i(VS{index}_{g}) * v({select})"]
    return lines


def replica_currents(current: float) -> list[float]:
    """Unit current of each section's gate replica; the last one at the middle of its range."""
    first, second, third = SPLITTER.fixed, *SPLITTER.steered
    into_second = current * first.output / (first.output + first.discard)
    middle = math.sqrt(float(second.ratio(0) * second.ratio(second.steps - 1)))
    return [current / (first.output + first.discard), into_second / second.units,
            into_second / middle / third.units]


def sections_netlist(corner: Corner, design: Design, current: float) -> list[str]:
    """One side with the bench holding the discards at their section's output and the last output drain."""
    first = SPLITTER.fixed
    top = corner.vdd - design.feed
    sources = [top - k * design.margin for k in range(3)]
    lines = [
        f"VDD vdd 0 {corner.vdd}",
        f"IIN vdd s1 {current}",
        f"VOUT n3 0 {top - 3 * design.margin:.6f}",
    ]

    # gate replicas set each section's source potential
    for k, (source, unit_current) in enumerate(zip(sources, replica_currents(current)), start=1):
        lines += [f"VR{k} r{k} 0 {source:.6f}", unit(f"R{k}", f"g{k}", f"g{k}", f"r{k}", design),
                  f"IR{k} g{k} 0 {unit_current:.6e}"]

    # discards held at the output of their section, offset by the bench
    lines += [f"VOFF{k} off{k} 0 0" for k in (1, 2, 3)]
    lines += ["VDIS1 dis1 h1 0", "BH1 h1 0 V = v(n1) + v(off1)"]

    lines += [unit("S1O0", "n1", "g1", "s1", design)]
    lines += [unit(f"S1D{k}", "dis1", "g1", "s1", design) for k in range(first.discard)]
    second, third = SPLITTER.steered
    lines += steered(2, second, "n1", "g2", "n2", design)
    lines += steered(3, third, "n2", "g3", "n3", design)
    return lines


def code_lines(code: int, label: str, current: float) -> list[str]:
    """Set the switches for a code, solve, and print the error and the margins."""
    lines = []
    for index, step in zip((2, 3), SPLITTER.steps(code)):
        section = SPLITTER.steered[index - 2]
        for g in range(len(section.groups)):
            out = g >= step
            lines.append(f"alter Vsel{index}_{g} dc={int(out)}")
    # A false solution loses the input current; it is solved once more from another start.
    lines += [
        "op",
        f"if abs(i(VDD)) > {1.1 * current}",
        "  option reltol=1e-5", "  op", "  option reltol=1e-4",
        "end",
        "let iout = abs(i(VOUT))", f"echo iout_{label}_{code} = $&iout",
        f"let supply = abs(i(VDD)) / {current} - 1", f"echo supply_{label}_{code} = $&supply",
        "let m1 = v(s1) - v(n1)", f"echo vsd1_{label}_{code} = $&m1",
        "let m2 = v(n1) - v(n2)", f"echo vsd2_{label}_{code} = $&m2",
        "let m3 = v(n2) - v(n3)", f"echo vsd3_{label}_{code} = $&m3",
    ]
    return lines


@dataclass(frozen=True)
class Condition:
    label: str
    temp: float
    current: float = 5e-9
    offset: float = 0.0  # V, discards above their section's output


OPTIONS = ".option gmin=1e-17 abstol=1e-17 reltol=1e-4"
TIGHTER = ".option gmin=1e-18 abstol=1e-18 reltol=1e-4"


def deck(corner: Corner, design: Design, conditions: list[Condition], options: str = OPTIONS) -> str:
    lines = [f"* splitter sections at {corner.name}, L {design.l:g} um", spice.kit_library(corner.section),
             options]
    lines += sections_netlist(corner, design, conditions[0].current)
    lines += [".control"]
    for condition in conditions:
        lines += [f"option temp={condition.temp:g}", f"alter IIN dc={condition.current:.6e}"]
        for k, unit_current in enumerate(replica_currents(condition.current), start=1):
            lines.append(f"alter IR{k} dc={unit_current:.6e}")
        for k in (1, 2, 3):
            lines.append(f"alter VOFF{k} dc={condition.offset:g}")
        for code in CODES:
            lines += code_lines(code, condition.label, condition.current)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def conditions_for(temps) -> list[Condition]:
    found = []
    for temp in temps:
        t = f"t{temp:g}"
        found.append(Condition(t, temp))
        for offset in (-0.02, -0.01, 0.01, 0.02):
            found.append(Condition(f"{t}o{round(offset * 1000):+d}".replace("+", "p").replace("-", "m"), temp,
                                   offset=offset))
        for current in (4.5e-9, 5.5e-9):
            found.append(Condition(f"{t}i{current * 1e10:.0f}", temp, current=current))
    return found


def run(corner: Corner, design: Design, conditions: list[Condition], folder: Path, options: str = OPTIONS) -> dict:
    found = spice.run(deck(corner, design, conditions, options), folder, "sections")
    results = {}
    for condition in conditions:
        for code in CODES:
            results[(condition.label, code)] = {
                name: spice.one(found, f"{name}_{condition.label}_{code}")
                for name in ("iout", "supply", "vsd1", "vsd2", "vsd3")}
            figures = results[(condition.label, code)]

            # A solution that lost the input current is a false convergence, which ngspice
            # does not always report. Well leakage at 100 C stays under 2% of the input.
            if abs(figures["supply"]) > 0.1:
                raise spice.SpiceError(f"{corner.name} {condition.label} code {code}: the supply carries "
                                       f"{figures['supply']:+.1%} more than the input")
            figures["err"] = 100 * (condition.current / figures["iout"] / float(SPLITTER.division(code)) - 1)
    return results


# REPORT

def incremental_error(results: dict, temp_label: str, code: int) -> float:
    """Error of the division seen by a change of input current, from the 4.5 and 5.5 nA runs."""
    low, high = results[(f"{temp_label}i45", code)]["iout"], results[(f"{temp_label}i55", code)]["iout"]
    return 100 * (1e-9 / (high - low) / float(SPLITTER.division(code)) - 1)


def leakage(results: dict, temp_label: str, code: int) -> float:
    """Output current that does not scale with the input, in A."""
    low, high = results[(f"{temp_label}i45", code)]["iout"], results[(f"{temp_label}i55", code)]["iout"]
    return results[(temp_label, code)]["iout"] - 5e-9 * (high - low) / 1e-9


def worst(values: dict[int, float]) -> tuple[float, int]:
    code = max(values, key=lambda c: abs(values[c]))
    return values[code], code


def table(header: tuple[str, ...], rows: list[tuple]) -> list[str]:
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    line = "  ".join("=" * w for w in widths)
    return [line, "  ".join(h.ljust(w) for h, w in zip(header, widths)), line,
            *["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows], line, ""]


def summary(corner: Corner, design: Design, results: dict, temps) -> list[tuple]:
    rows = []
    for temp in temps:
        t = f"t{temp:g}"
        plain = worst({c: results[(t, c)]["err"] for c in CODES})
        steady = worst({c: incremental_error(results, t, c) for c in CODES})
        shift = {}
        for size in (10, 20):
            shift[size] = max(abs(results[(f"{t}o{sign}{size}", c)]["err"] - results[(t, c)]["err"])
                              for sign in "mp" for c in CODES)
        margin = min(results[(t, c)][f"vsd{k}"] for k in (1, 2, 3) for c in CODES)
        rows.append((corner.name, f"{design.l:g}", f"{temp:g}", f"{plain[0]:+.2f} ({plain[1]})",
                     f"{steady[0]:+.2f} ({steady[1]})", f"{shift[10]:.2f} / {shift[20]:.2f}",
                     f"{1e12 * leakage(results, t, 0):.2f} / {1e12 * leakage(results, t, 15):.2f}",
                     f"{1e3 * margin:.0f} ({margin / thermal_voltage(temp):.1f})"))
    return rows


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/studies/splitter"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()

    temps = (0, 27, 85, 100)
    conditions = conditions_for(temps)
    cases = [(corner, Design(l=l)) for corner in CORNERS for l in (4.0, 8.0, 16.0)]
    cases += [(corner, Design(shared=True)) for corner in CORNERS]
    cases += [(CORNERS[0], Design(margin=margin)) for margin in (0.094, 0.15)]

    def one(case):
        corner, design = case
        name = f"{corner.name}_l{design.l:g}_m{1e3 * design.margin:.0f}" + ("_shared" if design.shared else "")
        return run(corner, design, conditions, args.work / name)

    def settings(options):
        return run(CORNERS[0], Design(), [Condition("t27", 27), Condition("t85", 85)],
                   args.work / ("tighter" if options == TIGHTER else "settings"), options)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        checks = pool.map(settings, (OPTIONS, TIGHTER))
        results = list(pool.map(one, cases))
    base, tighter = checks
    moved = max(abs(tighter[key]["iout"] / base[key]["iout"] - 1) for key in base)

    header = ("corner", "L (um)", "temp (C)", "D error (code)", "dI error (code)", "offset 10 / 20 mV",
              "leak 0 / 15 (pA)", "least Vsd (mV, UT)")
    rows = {"l": [], "shared": [], "margin": []}
    for (corner, design), found in zip(cases, results):
        key = "shared" if design.shared else ("margin" if design.margin != Design().margin else "l")
        rows[key] += summary(corner, design, found, temps)

    report = ["..", "   Generated by `make study-splitter` from studies/splitter.py; edit the script, not this file.", ""]
    report += [f"Setting gmin and abstol ten times tighter (1e-18) moves no output current by more than "
               f"{100 * moved:.4f}% (tt, L 8 um, 27 and 85 C, 16 codes).", ""]
    report += ["Units apart, margin 0.12 V", "--------------------------", ""]
    report += table(header, rows["l"])
    report += ["Every code at each corner's own temperature, L 8 um", "---------------------------------------------------", ""]
    nominal = {corner.name: found for (corner, design), found in zip(cases, results)
               if design == Design(l=8.0)}
    per_code = []
    for code in CODES:
        row = [code, f"{float(SPLITTER.division(code)):.2f}"]
        for corner in CORNERS:
            t_label = f"t{corner.temp:g}"
            figures = nominal[corner.name][(t_label, code)]
            row += [f"{figures['err']:+.2f} / {incremental_error(nominal[corner.name], t_label, code):+.2f}",
                    " / ".join(f"{1e3 * figures[f'vsd{k}']:.0f}" for k in (1, 2, 3))]
        per_code.append(tuple(row))
    report += table(("code", "D", *[f"{c.name} D / dI error (%)" if i % 2 == 0 else f"{c.name} Vsd 1/2/3 (mV)"
                                   for c in CORNERS for i in range(2)]), per_code)
    report += ["Units on shared diffusion, L 8 um, margin 0.12 V", "------------------------------------------------", ""]
    report += table(header, rows["shared"])
    report += ["Margins of 0.094 and 0.15 V, tt, L 8 um", "---------------------------------------", ""]
    report += table(header, rows["margin"])
    args.out.write_text("\n".join(report))


if __name__ == "__main__":
    main()
