import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from iguana_ladder import spice
from iguana_ladder.sizing.matching import MirrorSize

INPUT = 5e-9  # A into the input node
FOLD = INPUT / 64  # A out of a 64 section, into the fold mirror
SECTIONS = 6
IDEAL = 2 ** SECTIONS
WIDTH = 1.0  # um, every unit
MARGIN = 0.2  # V, output termination source above the drains in weak inversion
PARALLEL_MARGINS = (0.1, 0.2, 0.3, 0.5)  # V, shared source above the drains
LOOP_GAIN = 1000
STRONG_GATES = (-0.9, -1.8)  # V, drains at 0 V
LENGTHS = (4.0, 8.0, 16.0)
BULKS = (1.0, 1.2, 1.8)
FINGERS = (1, 4, 16)
WORKERS = min(8, os.cpu_count() or 1)

CORNERS = {  # section, temperature (C), vdd (V)
    "tt": ("tt", 27, 1.80),
    "ss_cold": ("ss", 0, 1.62),
    "ff_hot": ("ff", 85, 1.98),
}

FORMS = {  # node to next node, each termination
    "paired": ("two units in parallel", "one unit"),
    "stacked": ("one unit", "two units in series"),
}


@dataclass(frozen=True)
class Run:
    folder: str
    deck: str


# NETLISTS

def header(title: str, corner: str) -> list[str]:
    section, temperature, _ = CORNERS[corner]
    return [f"* {title}", spice.kit_library(section), ".option gmin=1e-17 abstol=1e-17",
            f".temp {temperature}"]


def unit(name: str, drain: str, gate: str, source: str, bulk: str, length: float,
         device: str = "pfet_01v8_lvt") -> str:
    return f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={WIDTH:g} l={length:g}"


def ladder(form: str, length: float) -> tuple[list[str], str]:
    """Units of a six-section network from n0 to the discard rail and dout, and the output termination's source."""
    lines = []
    last = SECTIONS - 1
    for k in range(SECTIONS):
        node = f"n{k}"
        drains = [("s", "rail")] + ([("o", "dout")] if k == last else [])
        for label, drain in drains:
            if form == "paired":
                lines.append(unit(f"{label}{k}", drain, "gate", node, "bulk", length))
            else:
                lines.append(unit(f"{label}u{k}", f"m{label}{k}", "gate", node, "bulk", length))
                lines.append(unit(f"{label}d{k}", drain, "gate", f"m{label}{k}", "bulk", length))
        if k < last:
            for copy in range(2 if form == "paired" else 1):
                lines.append(unit(f"r{k}_{copy}", f"n{k + 1}", "gate", node, "bulk", length))
    return lines, (f"n{last}" if form == "paired" else f"mo{last}")


def gate_loop(source: str, margin: float) -> list[str]:
    # The gate follows a bench loop that holds one node at a set margin above the drains, so
    # every corner and bulk bias sees the same saturation margin.
    return [f"Bgate gate 0 V = -0.3 - {LOOP_GAIN}*(v({source}) - {margin:g})",
            ".control", "op", f"let held = v({source})", "echo held = $&held", f"echo target = {margin:g}"]


def weak_deck(form: str, length: float, corner: str, bulk: float | None = None) -> str:
    vdd = CORNERS[corner][2]
    bulk = vdd if bulk is None else bulk
    units, source = ladder(form, length)
    lines = header(f"{form} R-2R network, weak inversion, L {length:g} um, bulk {bulk:g} V, {corner}", corner) + [
        f"Vbulk bulk 0 {bulk:g}", "Vrail rail 0 0", "Vout dout 0 0", f"Iin 0 n0 {INPUT:g}", *units,
        *gate_loop(source, MARGIN),
        f"let division = {INPUT:g} / i(Vout)", "echo division = $&division",
        "let span = v(n0) - v(n5)", "echo span = $&span",
        "let gate_voltage = v(gate)", "echo gate_voltage = $&gate_voltage",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strong_deck(form: str, length: float, gate: float) -> str:
    units, _ = ladder(form, length)
    lines = header(f"{form} R-2R network, strong inversion, L {length:g} um, gate {gate:g} V", "tt") + [
        "Vbulk bulk 0 1.8", "Vrail rail 0 0", "Vout dout 0 0", f"Iin 0 n0 {INPUT:g}", f"Vgate gate 0 {gate:g}",
        *units, ".control"]
    for name, offset in (("equal", 0.0), ("below", -1e-3), ("above", 1e-3)):
        lines += [f"alter Vout dc = {offset:g}", "op", f"let division_{name} = {INPUT:g} / i(Vout)",
                  f"echo division_{name} = $&division_{name}"]
    lines += ["alter Vout dc = 0", "op", "let drop = v(n0)", "echo drop = $&drop", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parallel_deck(length: float, margin: float) -> str:
    lines = header(f"eight parallel units from one source, L {length:g} um, {margin:g} V margin", "tt") + [
        "Vbulk bulk 0 1.8", "Vrail rail 0 0", "Vout dout 0 0", f"Iin 0 n0 {INPUT:g}"]
    lines += [unit(f"d{k}", "rail", "gate", "n0", "bulk", length) for k in range(7)]
    lines += [unit("o", "dout", "gate", "n0", "bulk", length), *gate_loop("n0", margin)]
    for name, offset in (("equal", 0.0), ("below", -0.02), ("above", 0.02)):
        lines += [f"alter Vout dc = {offset:g}", "op", f"let division_{name} = {INPUT:g} / i(Vout)",
                  f"echo division_{name} = $&division_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_deck(device: str, corner: str) -> str:
    vdd = CORNERS[corner][2]
    pmos = device.startswith("pfet")
    rail = "vdd" if pmos else "0"
    lines = header(f"1:1 {device} mirror at {FOLD * 1e12:g} pA, {corner}", corner) + [
        f"Vdd vdd 0 {vdd:g}",
        unit("in", "in", "in", rail, rail, 8.0, device),
        unit("out", "out", "in", rail, rail, 8.0, device),
        f"Iin in 0 {FOLD:g}" if pmos else f"Iin vdd in {FOLD:g}",
        "Ehold hold 0 in 0 1", "Vaway out hold 0", ".control"]
    sign = -1 if pmos else 1
    for name, away in (("equal", 0.0), ("away_0p2", 0.2), ("away_0p5", 0.5)):
        lines += [f"alter Vaway dc = {sign * away:g}", "op",
                  f"let error_{name} = abs(i(Vaway)) / {FOLD:g} - 1", f"echo error_{name} = $&error_{name}"]
    drive = "v(vdd) - v(in)" if pmos else "v(in)"
    lines += ["alter Vaway dc = 0", "op", f"let drive = {drive}", "echo drive = $&drive",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(device: str) -> str:
    vdd = CORNERS["ff_hot"][2]
    pmos = device.startswith("pfet")
    rail = "vdd" if pmos else "0"
    lines = header(f"{device} at zero gate drive, ff_hot", "ff_hot") + [f"Vdd vdd 0 {vdd:g}"]
    for name, drop in (("half", 0.5), ("full", vdd)):
        drain_voltage = vdd - drop if pmos else drop
        lines += [unit(name, f"d_{name}", rail, rail, rail, 8.0, device), f"V{name} d_{name} 0 {drain_voltage:g}"]
    lines += [".control", "op"]
    for name in ("half", "full"):
        lines += [f"let leak_{name} = abs(i(V{name}))", f"echo leak_{name} = $&leak_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_over_id_deck(device: str) -> str:
    pmos = device.startswith("pfet")
    rail = "vdd" if pmos else "0"
    lines = header(f"gm/Id of a diode-connected {device} finger, tt", "tt") + ["Vdd vdd 0 1.8"]
    for count in FINGERS:
        node = f"g{count}"
        current = FOLD / count
        lines += [unit(f"f{count}", node, node, rail, rail, 8.0, device),
                  f"I{count} {node} 0 {current:g}" if pmos else f"I{count} vdd {node} {current:g}"]
    lines += [".control", "op"]
    for count in FINGERS:
        probe = f"@m.xf{count}.msky130_fd_pr__{device}"
        lines += [f"let gmid_{count} = {probe}[gm] / abs({probe}[id])", f"echo gmid_{count} = $&gmid_{count}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def plan() -> dict[str, Run]:
    runs = {}

    def add(key, deck):
        runs[key] = Run(key, deck)

    for form in FORMS:
        for bulk in BULKS:
            add(f"weak_{form}_l8_bulk{bulk:g}", weak_deck(form, 8.0, "tt", bulk))
        add(f"weak_{form}_l20_bulk1.8", weak_deck(form, 20.0, "tt", 1.8))
        for length in LENGTHS:
            for corner in CORNERS:
                add(f"weak_{form}_l{length:g}_{corner}", weak_deck(form, length, corner))
            add(f"strong_{form}_l{length:g}_gate{STRONG_GATES[0]:g}", strong_deck(form, length, STRONG_GATES[0]))
        for gate in STRONG_GATES[1:]:
            add(f"strong_{form}_l8_gate{gate:g}", strong_deck(form, 8.0, gate))
    for margin in PARALLEL_MARGINS:
        add(f"parallel_l8_margin{margin:g}", parallel_deck(8.0, margin))
    for device in ("pfet_01v8_lvt", "nfet_01v8_lvt"):
        for corner in ("tt", "ff_hot"):
            add(f"mirror_{device}_{corner}", mirror_deck(device, corner))
        add(f"leakage_{device}", leakage_deck(device))
        add(f"gm_over_id_{device}", gm_over_id_deck(device))
    return runs


def run_all(runs: dict[str, Run], work: Path) -> dict[str, dict[str, list[float]]]:
    def one_run(run: Run):
        return run.folder, spice.run(run.deck, work / run.folder, "run")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one_run, runs.values()))


def held(found: dict[str, list[float]], folder: str) -> None:
    value, target = spice.one(found, "held"), spice.one(found, "target")
    if abs(value - target) > 2e-3:
        raise spice.SpiceError(f"{folder}: the gate loop held its node at {value:.4f} V, not {target:g} V")


def signed(value: float, digits: int = 2) -> str:
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


# TABLES

def table(header: tuple[str, ...], rows: list[tuple]) -> list[str]:
    cells = [tuple(str(c) for c in row) for row in rows]
    widths = [max(len(r[i]) for r in cells + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells]
    return lines + [rule, ""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def near(found: float, expected: float, tolerance: float, relative: bool = False) -> bool:
    return abs(found - expected) <= (tolerance * abs(expected) if relative else tolerance)


def verdict(ok: dict[str, bool], standard: str) -> str:
    """yes or no at the study's own condition, and where else the figure reproduces."""
    if ok[standard]:
        return "yes"
    others = [condition for condition, good in ok.items() if good]
    return f"no (yes at {', '.join(others)})" if others else "no"


def reproduction(results: dict[str, dict[str, list[float]]]) -> list[tuple]:
    one = spice.one
    rows = []
    for form in FORMS:
        keys = [f"weak_{form}_l8_bulk{b:g}" for b in BULKS] + [f"weak_{form}_l20_bulk1.8"]
        divisions = [one(results[k], "division") for k in keys]
        rows.append((f"{form}, weak inversion, D (bulk 1 to 1.8 V, L 8 and 20 um)", "about 53",
                     f"{min(divisions):.1f} to {max(divisions):.1f}",
                     "yes" if all(near(d, 53, 0.05, True) for d in divisions) else "no"))
        span = 1e3 * one(results[f"weak_{form}_l8_bulk1.8"], "span")
        rows.append((f"{form}, weak inversion, node span at bulk 1.8 V (mV)", "129", f"{span:.0f}",
                     "yes" if near(span, 129, 0.05, True) else "no"))

    standard = f"{STRONG_GATES[0]:g} V"
    for form in FORMS:
        for name, expected, tolerance, relative in (("equal", 64.01, 0.05, False), ("below", 27, 0.1, True),
                                                    ("above", 174, 0.1, True)):
            values = {f"{g:g} V": one(results[f"strong_{form}_l8_gate{g:g}"], f"division_{name}")
                      for g in STRONG_GATES}
            ok = {c: near(v, expected, tolerance, relative) for c, v in values.items()}
            label = "equal drains" if name == "equal" else f"output drain 1 mV {name}"
            rows.append((f"{form}, gate {standard}, D, {label}", f"{expected:g}", f"{values[standard]:.2f}",
                         verdict(ok, standard)))

    standard = f"{MARGIN:g} V"
    for name, expected in (("equal", 8.000), ("below", 7.991), ("above", 8.009)):
        values = {f"{m:g} V": one(results[f"parallel_l8_margin{m:g}"], f"division_{name}") for m in PARALLEL_MARGINS}
        ok = {c: near(v, expected, 0.002) for c, v in values.items()}
        label = "equal drains" if name == "equal" else f"output drain 20 mV {name}"
        rows.append((f"parallel units, {standard} margin, D, {label}", f"{expected:.3f}", f"{values[standard]:.4f}",
                     verdict(ok, standard)))
    return rows


def report(results: dict[str, dict[str, list[float]]]) -> tuple[str, list[str]]:
    one = spice.one
    for folder, found in results.items():
        if "held" in found:
            held(found, folder)
    checks = reproduction(results)

    # finding 13 cases
    weak_rows = []
    for form in FORMS:
        for key, length, bulk in ([(f"weak_{form}_l8_bulk{b:g}", 8, b) for b in BULKS]
                                  + [(f"weak_{form}_l20_bulk1.8", 20, 1.8)]):
            found = results[key]
            division = one(found, "division")
            weak_rows.append((form, f"{length:g}", f"{bulk:g}", f"{one(found, 'gate_voltage'):.3f}",
                              f"{1e3 * one(found, 'span'):.1f}", f"{division:.2f}",
                              signed(100 * (division / IDEAL - 1), 1)))
    strong_rows = []
    for form in FORMS:
        for gate in STRONG_GATES:
            found = results[f"strong_{form}_l8_gate{gate:g}"]
            strong_rows.append((form, f"{gate:g}", f"{1e3 * one(found, 'drop'):.2f}",
                                *(f"{one(found, f'division_{n}'):.2f}" for n in ("equal", "below", "above"))))
    parallel_rows = []
    for margin in PARALLEL_MARGINS:
        found = results[f"parallel_l8_margin{margin:g}"]
        parallel_rows.append((f"{margin:g}", *(f"{one(found, f'division_{n}'):.4f}"
                                               for n in ("equal", "below", "above"))))

    # forms against L
    corner_rows = []
    for form in FORMS:
        for length in LENGTHS:
            divisions = [one(results[f"weak_{form}_l{length:g}_{c}"], "division") for c in CORNERS]
            corner_rows.append((form, f"{length:g}", *(f"{d:.2f}" for d in divisions)))
    sensitivity_rows = []
    for form in FORMS:
        for length in LENGTHS:
            found = results[f"strong_{form}_l{length:g}_gate{STRONG_GATES[0]:g}"]
            sensitivity_rows.append((form, f"{length:g}", f"{1e3 * one(found, 'drop'):.2f}",
                                     *(f"{one(found, f'division_{n}'):.2f}" for n in ("equal", "below", "above"))))

    # fold mirror
    mirror_rows, leakage_rows, sigma_rows = [], [], []
    for device in ("pfet_01v8_lvt", "nfet_01v8_lvt"):
        for corner in ("tt", "ff_hot"):
            found = results[f"mirror_{device}_{corner}"]
            mirror_rows.append((device, corner, f"{one(found, 'drive'):.3f}",
                                *(signed(100 * one(found, f"error_{n}")) for n in ("equal", "away_0p2", "away_0p5"))))
        found = results[f"leakage_{device}"]
        leakage_rows.append((device, *(f"{1e12 * one(found, f'leak_{n}'):.1f}" for n in ("half", "full")),
                             f"{100 * one(found, 'leak_full') / FOLD:.0f}"))
        found = results[f"gm_over_id_{device}"]
        for count in FINGERS:
            gm_over_id = one(found, f"gmid_{count}")
            size = MirrorSize(f"{device}, {count} a side", device, WIDTH, 8.0, count, count)
            sigma_rows.append((device, count, f"{FOLD / count * 1e12:.2f}", f"{gm_over_id:.1f}",
                               f"{1e3 * size.vth_pair_sigma():.2f}", f"{100 * size.ratio_sigma(gm_over_id):.2f}"))

    corners = [f"{n} ({t} C, {v:.2f} V)" for n, (_, t, v) in CORNERS.items()]
    offsets = ("D, equal", "D, output -1 mV", "D, output +1 mV")
    lines = [
        "..",
        "   Generated by `make study-splitter-r2r` from studies/splitter_r2r.py. Edit the script,",
        "   not this file.",
        "",
        *heading("R-2R forms of the splitter on the kit's models", "="),
        f"Both six-section forms were built from pfet_01v8_lvt units of W {WIDTH:g} um on one gate and one bulk,"
        f" with {INPUT * 1e9:g} nA into node n0.",
        "",
        *table(("form", "node to next node", "each termination", "ideal D"),
               [(form, *units, IDEAL) for form, units in FORMS.items()]),
        *heading("Finding 13 reproduced", "-"),
        "Each figure of finding 13 was compared with the runs below (tt, 27 C) and counted as reproduced within"
        " 5% (about 53, 129 mV), 10% (27, 174), 0.05 (64.01) or 0.002 (parallel units).",
        "",
        *table(("figure", "finding 13", "found", "reproduced"), checks),
        "Both forms at tt and 27 C with every drain at 0 V and the gate set by a bench loop that holds the"
        f" output termination's source {1e3 * MARGIN:g} mV above the drains.",
        "",
        *table(("form", "L (um)", "bulk (V)", "gate (V)", "span n0 to n5 (mV)", "D", "error (%)"), weak_rows),
        "Both forms at tt and 27 C and L 8 um with a fixed gate, the bulk at 1.8 V and the discard drains at 0 V,"
        " where a negative D means that the output current reversed.",
        "",
        *table(("form", "gate (V)", "n0 drop (mV)", *offsets), strong_rows),
        "Eight parallel units of L 8 um from one source node at tt and 27 C, with seven discard drains at 0 V"
        " and the source held by the gate loop at the given margin above them.",
        "",
        *table(("margin (V)", "D, equal", "D, output -20 mV", "D, output +20 mV"), parallel_rows),
        *heading("Forms against L", "-"),
        f"The weak-inversion networks with the bulk at vdd, at {', '.join(corners[:-1])} and {corners[-1]}.",
        "",
        *table(("form", "L (um)", *(f"D, {c}" for c in CORNERS)), corner_rows),
        f"The strong-inversion networks with the gate at {STRONG_GATES[0]:g} V, at tt and 27 C.",
        "",
        *table(("form", "L (um)", "n0 drop (mV)", *offsets), sensitivity_rows),
        *heading("Fold mirror", "-"),
        f"A 1:1 mirror of W 1 um and L 8 um units fed {FOLD * 1e12:.2f} pA, with the output drain held at the"
        " input drain or moved 0.2 V or 0.5 V from it toward the other rail.",
        "",
        *table(("device", "corner", "input Vgs or Vsg (V)", "error, equal (%)", "error, 0.2 V (%)",
                "error, 0.5 V (%)"), mirror_rows),
        "One unit with its gate on its source at ff_hot and its drain 0.5 V or 1.98 V from the source,"
        " with no drain area or perimeter given.",
        "",
        *table(("device", "at 0.5 V (pA)", "at 1.98 V (pA)", f"1.98 V over {FOLD * 1e12:.2f} pA (%)"),
               leakage_rows),
        "Mismatch of a 1:1 mirror from the kit's threshold cards, with gm/Id of one diode-connected"
        " finger at tt and 27 C carrying its share of the fold current.",
        "",
        *table(("device", "fingers a side", "per finger (pA)", "gm/Id (1/V)", "sigma dVt (mV)",
                "sigma ratio (%)"), sigma_rows),
    ]
    misses = [f"{figure}: finding 13 gives {expected}, found {found_text}"
              for figure, expected, found_text, ok in checks if ok != "yes"]
    return "\n".join(lines).rstrip() + "\n", misses


def main() -> int:
    parser = argparse.ArgumentParser(description="Run the R-2R splitter study and write its tables.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    args = parser.parse_args()

    start = time.monotonic()
    runs = plan()
    results = run_all(runs, args.work.resolve())
    text, misses = report(results)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)

    for miss in misses:
        print(f"not reproduced: {miss}")
    print(f"{len(runs)} ngspice runs in {time.monotonic() - start:.0f} s, tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
