"""Sink current of the splitter's PTAT generator over corners, temperature, bottom node and mismatch."""

import argparse
import math
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from splitter import thermal_voltage  # noqa: E402

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.blocks.ptat import NFET, Ptat  # noqa: E402
from iguana_ladder.primitives.mos import device_line  # noqa: E402

TEMPS = (0, 27, 85, 100)
BOTTOMS = (1.1, 1.3, 1.45)  # V, the string's bottom node
MIDDLE = 1
BIAS = 10e-9  # A, into the splitter's nbias diode
SAMPLES = 20
TARGET = 20e-9  # A, sink at tt and 27 C

# LIMITS
SPREAD_LIMIT = 10.0  # %, of I R0 / UT about its mid-range
OUTPUT_LIMIT = 2.0  # %, sink change over BOTTOMS
SUPPLY_LIMIT = 60e-9  # A, at ff_hot
SETTLE_LIMIT = 0.05  # of the DC sink current
FALSE_LIMIT = 1e-6  # A, more than this on the supply or the sink is a false solution

OPTIONS = ".option gmin=1e-17 abstol=1e-17 reltol=1e-4"
RETRY = ".option gmin=1e-17 abstol=1e-17 reltol=1e-5 itl1=1000"


Corner = spice.Corner
CORNERS = spice.CORNERS


def header(corner: Corner, mismatch: bool = False) -> list[str]:
    return spice.kit_corner(corner.process, corner.passives, mismatch).splitlines()


def bench(ptat: Ptat, supply: str, bottom: str) -> list[str]:
    """The generator with the bias diode that the splitter would give it, and the bottom node held."""
    return [ptat.spice(),
            f"VDD vdd 0 {supply}", "VSS vss 0 0",
            f"IBIAS 0 nbias {BIAS:g}",
            device_line("BIAS", "nbias", "nbias", "vss", "vss", NFET, 2, 8),
            f"VSINK sink 0 {bottom}",
            f"XPTAT vdd vss nbias sink {ptat.name}"]


def guesses(corner: Corner) -> str:
    """Starting guesses near the running state, which keep the solver off the state with no current."""
    return f".nodeset v(xptat.ng)=0.35 v(xptat.pg)={corner.vdd - 0.5:.3f} v(xptat.x)=0.06"


def replica(ptat: Ptat) -> list[str]:
    """A copy of R0 held at R0's own potentials, so that its current reads R0 back."""
    return ["BREPLICA rtop0 0 V = v(xptat.x)", "VREPLICA rtop0 rtop 0", *ptat.resistor("rtop", "vss", "RR")]


def slope_probes(ptat: Ptat) -> list[str]:
    """Source slope factor Id / (gms UT) of the narrow and of one wide pair unit, each with its cascode."""
    lines = []
    for pair in ("n1", "n2"):
        for part in ("u", "c"):
            device = f"@m.xptat.x{pair}{part}0.msky130_fd_pr__{NFET}"
            lines += [f"let {quantity}_{part} = {device}[{quantity}]" for quantity in ("gm", "gmbs", "gds", "id")]
        lines += ["let lower = gm_u + gmbs_u + gds_u", "let upper = gm_c + gmbs_c + gds_c",
                  f"let gms_{pair} = lower * upper / (upper + gds_u)", f"let id_{pair} = abs(id_u)"]
    return lines


def dc_deck(ptat: Ptat, corner: Corner, temp: float, options: str) -> str:
    lines = [f"* splitter ptat at {corner.name}, {temp:g} C", *header(corner), options, f".temp {temp:g}"]
    lines += bench(ptat, f"{corner.vdd:g}", f"{BOTTOMS[MIDDLE]:g}") + [guesses(corner)] + replica(ptat)
    lines.append(".control")
    for k, bottom in enumerate(BOTTOMS):
        lines += [f"alter VSINK dc={bottom:g}", "op",
                  "let isink = -i(VSINK)", f"echo isink_{k} = $&isink",
                  "let supply = -i(VDD)", f"echo supply_{k} = $&supply",
                  "let r0 = v(xptat.x) / i(VREPLICA)", f"echo r0_{k} = $&r0"]
    lines += slope_probes(ptat)
    lines += ["let drop = v(xptat.x)", "echo drop = $&drop",
              "let switch = v(nbias) - min(v(xptat.pg), v(xptat.st))", "echo switch = $&switch",
              f"let core = {ptat.density} * id_n2", "echo core = $&core",
              "let ratio_n1 = id_n1 / gms_n1", "echo slope_n1 = $&ratio_n1",
              "let ratio_n2 = id_n2 / gms_n2", "echo slope_n2 = $&ratio_n2",
              ".endc", ".end", ""]
    return "\n".join(lines)


def checked(found: dict, names: list[str]) -> dict[str, float]:
    """One value for each name; a false solution, which ngspice does not always report, raises."""
    values = {name: spice.one(found, name) for name in names}
    for name, value in values.items():
        if name.startswith(("isink", "supply", "iend", "iearly")) and abs(value) > FALSE_LIMIT:
            raise spice.SpiceError(f"{name} = {value:.3e} A, a false solution")
        if name.startswith("r0") and not 1e5 < value < 1e9:
            raise spice.SpiceError(f"{name} = {value:.3e} ohm, a false solution")
    return values


def solve(deck, folder: Path, names: list[str]) -> dict[str, float]:
    """Run with the usual options, and once more with tighter ones after a failure or a false solution."""
    shutil.rmtree(folder, ignore_errors=True)
    for attempt, options in enumerate((OPTIONS, RETRY)):
        try:
            return checked(spice.run(deck(options), folder / f"attempt{attempt}", "ptat"), names)
        except spice.SpiceError:
            if attempt:
                raise
    raise AssertionError("unreachable")


def dc(ptat: Ptat, corner: Corner, temp: float, folder: Path) -> dict[str, float]:
    names = [f"{quantity}_{k}" for quantity in ("isink", "supply", "r0") for k in range(len(BOTTOMS))]
    names += ["drop", "core", "slope_n1", "slope_n2", "switch"]
    found = solve(lambda options: dc_deck(ptat, corner, temp, options), folder, names)
    ut = thermal_voltage(temp)
    found["ut"] = ut
    found["n"] = (found["slope_n1"] + found["slope_n2"]) / 2 / ut
    return found


RAMP = 100e-6  # s, vdd from 0
EARLY = 1e-3  # s
STOP = 5e-3  # s


def startup_deck(ptat: Ptat, corner: Corner, options: str) -> str:
    lines = [f"* splitter ptat start-up at {corner.name}", *header(corner), options, f".temp {corner.temp:g}"]
    lines += bench(ptat, f"PWL(0 0 {RAMP:g} {corner.vdd:g})", f"PWL(0 0 {RAMP:g} {BOTTOMS[MIDDLE]:g})")
    lines += [".control", f"tran 1u {STOP:g} 0 10u",
              f"meas tran early find i(VSINK) at={EARLY:g}",
              f"meas tran rise when i(VSINK)=-{TARGET / 2:g} fall=1",
              "let last = -i(VSINK)[length(time) - 1]", "echo iend = $&last",
              "let first = -early", "echo iearly = $&first",
              ".endc", ".end", ""]
    return "\n".join(lines)


def startup(ptat: Ptat, corner: Corner, folder: Path) -> dict[str, float]:
    return solve(lambda options: startup_deck(ptat, corner, options), folder, ["iend", "iearly", "rise"])


def mismatch_deck(ptat: Ptat, seed: int, options: str) -> str:
    corner = CORNERS[0]
    lines = [f"* splitter ptat mismatch sample {seed}", *header(corner, mismatch=True), options,
             f".option seed={seed}", f".temp {corner.temp:g}"]
    lines += bench(ptat, f"{corner.vdd:g}", f"{BOTTOMS[MIDDLE]:g}") + [guesses(corner)]
    lines += [".control", "op", "let isink = -i(VSINK)", "echo isink = $&isink",
              "let supply = -i(VDD)", "echo supply = $&supply", ".endc", ".end", ""]
    return "\n".join(lines)


def sample(ptat: Ptat, seed: int, folder: Path) -> float:
    return solve(lambda options: mismatch_deck(ptat, seed, options), folder, ["isink", "supply"])["isink"]


# FIGURES

def spread(values: list[float]) -> float:
    """Half the range about the mid-range, in percent."""
    if not values or any(not math.isfinite(v) for v in values):
        raise ValueError(f"no spread of {values!r}")
    middle = (max(values) + min(values)) / 2
    if middle <= 0:
        raise ValueError(f"values {values!r} do not have a positive mid-range")
    return 100 * (max(values) - min(values)) / 2 / middle


def output_change(currents: list[float]) -> float:
    """Largest change of the sink over the bottom node, in percent of its middle value."""
    if len(currents) != len(BOTTOMS) or any(not math.isfinite(c) or c <= 0 for c in currents):
        raise ValueError(f"sink currents {currents!r} are not one positive value for each bottom node")
    return 100 * max(abs(c - currents[MIDDLE]) for c in currents) / currents[MIDDLE]


def settled(end: float, reference: float, tolerance: float = SETTLE_LIMIT) -> bool:
    if not (math.isfinite(end) and math.isfinite(reference)) or reference <= 0:
        raise ValueError(f"can't compare {end!r} with {reference!r}")
    return abs(end / reference - 1) <= tolerance


def worst(rows: dict[str, float]) -> tuple[str, float]:
    """The label with the largest value."""
    if not rows or any(not math.isfinite(value) for value in rows.values()):
        raise ValueError(f"no worst value in {rows!r}")
    label = max(rows, key=lambda name: rows[name])
    return label, rows[label]


def table(header: tuple[str, ...], rows: list[tuple]) -> list[str]:
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    line = "  ".join("=" * w for w in widths)
    return [line, "  ".join(h.ljust(w) for h, w in zip(header, widths)), line,
            *["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows], line, ""]


def verdict(passed: bool) -> str:
    return "met" if passed else "missed"


def report(ptat: Ptat, command: str, results: dict, starts: dict, samples: list[float]) -> list[str]:
    made = [f"Made by ``{command}``.", ""]
    ln_k = math.log(ptat.density)
    lines = ["..", "   Generated by studies/splitter_ptat.py; edit the script, not this file.", "",
             "PTAT current for the splitter string", "====================================", "",
             "Design", "------", "",
             f"The string current comes from a self-biased loop of two nfets at a density ratio K of {ptat.density}. "
             f"The wide device is degenerated by R0, a res_xhigh_po of W 0.35 um like the string, and a 1:1 pfet "
             "mirror closes the loop. Both nfet bodies are on vss, so in weak inversion the source of the wide "
             "device settles at n UT ln K, where n is the slope factor seen from the source. It is close to one "
             "and, unlike the gate's slope factor, barely moves with temperature. The sink repeats the narrow "
             f"device {ptat.output} times, so the string carries {ptat.output} n UT ln K / R0 and every drop "
             "along it is a fixed multiple of UT at any resistor corner.",
             "",
             "Each nfet and pfet unit has a wide, short device in series on the same gate. The wide device "
             "holds the unit's own drain a few UT from its source. This removes most of the drain dependence "
             "that the lvt nfet shows in weak inversion even at L 20, and it lets the sink and the pair units "
             "match although their drains sit a volt apart.",
             "",
             "A pfet pair with the wide device in its own well was not kept. That loop gives n UT ln K with the "
             "gate's slope factor of the pfet, which falls markedly with temperature in the kit's models.",
             "",
             "The loop has a stable state with no current. While it is there, the start-up switch (its gate on "
             "nbias) draws a small current out of the pfet diode. Once the loop runs, a pfet copy of the mirror "
             "pulls the switch's source to vdd and holds its gate well below both of its terminals.",
             "",
             "Sizes", "~~~~~", ""]
    lines += table(("device", "type", "W (um)", "L (um)", "count"), [
        ("narrow pair unit, sink unit", "nfet_01v8_lvt", *ptat.unit, f"1 + {ptat.density} + {ptat.output}"),
        ("cascode on each nfet unit", "nfet_01v8_lvt", *ptat.cascode, 1 + ptat.density + ptat.output),
        ("mirror unit", "pfet_01v8_lvt", *ptat.load, 2),
        ("cascode on each mirror unit", "pfet_01v8_lvt", *ptat.load_cascode, 2),
        ("start-up copy", "pfet_01v8_lvt", *ptat.load, 1),
        ("start-up switch", "nfet_01v8_lvt", *ptat.kick, 1),
        ("start-up current", "nfet_01v8_lvt", *ptat.kick_sink, 1),
        ("R0 piece", "res_xhigh_po", 0.35, ptat.r0_length, ptat.r0_pieces),
    ])
    lines += [f"R0 is {ptat.resistance() / 1e6:.3f} Mohm drawn at the typical sheet.", ""]
    lines += ["Ports", "~~~~~", ""]
    lines += table(("port", "function"), [
        ("vdd, vss", "supply"),
        ("nbias", "gate of the splitter's bias diode, used by the start-up path only"),
        ("sink", f"drain of the sink, from the string's bottom node at {BOTTOMS[0]:g} to {BOTTOMS[-1]:g} V"),
    ])

    # operating points
    rows, figures, changes, supplies = [], {}, {}, {}
    for corner in CORNERS:
        for temp in TEMPS:
            found = results[(corner.name, temp)]
            label = f"{corner.name} {temp:g} C"
            sinks = [found[f"isink_{k}"] for k in range(len(BOTTOMS))]
            figure = sinks[MIDDLE] * found[f"r0_{MIDDLE}"] / found["ut"]
            figures[label] = figure
            changes[label] = output_change(sinks)
            supplies[label] = found[f"supply_{MIDDLE}"]
            rows.append((corner.name, f"{corner.vdd:g}", f"{temp:g}",
                         " / ".join(f"{1e9 * s:.2f}" for s in sinks), f"{changes[label]:.2f}",
                         f"{found[f'r0_{MIDDLE}'] / 1e6:.3f}", f"{figure:.3f}",
                         f"{found['n']:.3f}",
                         f"{found['core'] * found[f'r0_{MIDDLE}'] / (found['n'] * found['ut'] * ln_k):.3f}",
                         f"{1e9 * supplies[label]:.1f}", f"{found['switch']:+.2f}"))
    lines += ["Operating points", "----------------", "",
              "The sink is read with its drain held at each bottom node potential. R0 is read back from a "
              "copy of R0 that the testbench holds at R0's own potentials, so the figure I R0 / UT uses the "
              "resistance simulated at that corner and temperature, with I the sink current at "
              f"{BOTTOMS[MIDDLE]:g} V. The slope factor n is the mean of Id / (gms UT) of the narrow and a "
              "wide pair unit, each with its cascode, and the next column checks the core current against "
              "n UT ln K / R0. The supply current is the generator's own, without the sink, and the last "
              "column is the start-up switch's gate to its lower terminal.", ""]
    lines += table(("corner", "vdd (V)", "temp (C)",
                    " / ".join(f"{b:g}" for b in BOTTOMS) + " V sink (nA)", "change (%)", "R0 (Mohm)",
                    "I R0 / UT", "n", "core R0 / (n UT ln K)", "supply (nA)", "switch Vgs (V)"), rows)
    lines += made
    lines += ["Note that the kit's res_xhigh_po body is a behavioural element in ngspice, which drops the "
              "model's temperature coefficient, so the simulated R0 hardly changes with temperature. The "
              "string is the same material, so on silicon both follow each other and the drops keep their "
              "multiple of UT.", ""]

    # start-up
    rows, started = [], {}
    for corner in CORNERS:
        found, reference = starts[corner.name], results[(corner.name, corner.temp)][f"isink_{MIDDLE}"]
        started[corner.name] = settled(found["iend"], reference)
        rows.append((corner.name, f"{corner.vdd:g}", f"{corner.temp:g}", f"{1e6 * found['rise']:.0f}",
                     f"{1e9 * found['iearly']:.2f}",
                     f"{1e9 * found['iend']:.2f}", f"{1e9 * reference:.2f}",
                     f"{100 * (found['iend'] / reference - 1):+.2f}", "yes" if started[corner.name] else "no"))
    lines += ["Start-up", "--------", "",
              f"vdd is ramped from 0 V in {RAMP * 1e6:g} us and the bottom node with it to {BOTTOMS[MIDDLE]:g} V. "
              f"A {BIAS * 1e9:g} nA testbench source feeds the nbias diode (nfet_01v8_lvt W 2 L 8) from the "
              f"start. The run ends at {STOP * 1e3:g} ms and the sink is compared with the DC value of the same "
              "corner.", ""]
    lines += table(("corner", "vdd (V)", "temp (C)", f"sink reaches {TARGET * 5e8:g} nA (us)",
                    f"sink at {EARLY * 1e3:g} ms (nA)",
                    f"sink at {STOP * 1e3:g} ms (nA)", "DC (nA)", "end to DC (%)",
                    f"within {SETTLE_LIMIT * 100:g}%"), rows)
    lines += made

    # mismatch
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    lines += ["Mismatch", "--------", "",
              f"{len(samples)} samples at tt, {CORNERS[0].vdd:g} V, {CORNERS[0].temp:g} C, bottom node at "
              f"{BOTTOMS[MIDDLE]:g} V. The kit's mismatch terms are switched on with MC_MM_SWITCH=1 and "
              f"mismatch_factor=1 in the tt header, and sample k is drawn with .option seed=k for k from 1 to "
              f"{len(samples)}.", ""]
    lines += table(("mean (nA)", "sigma (nA)", "sigma (%)", "min (nA)", "max (nA)"),
                   [(f"{1e9 * mean:.2f}", f"{1e9 * sigma:.2f}", f"{100 * sigma / mean:.1f}",
                     f"{1e9 * min(samples):.2f}", f"{1e9 * max(samples):.2f}")])
    lines += table(("seed", "sink (nA)"), [(k, f"{1e9 * value:.2f}") for k, value in enumerate(samples, start=1)])
    lines += made

    # targets
    hot = [label for label in supplies if label.startswith("ff_hot")]
    hot_label, hot_supply = worst({label: supplies[label] for label in hot})
    change_label, change = worst(changes)
    nominal = results[("tt", 27)][f"isink_{MIDDLE}"]
    rows = [
        (f"I R0 / UT within +-{SPREAD_LIMIT:g}% of its mid-range", f"+-{spread(list(figures.values())):.1f}%",
         verdict(spread(list(figures.values())) <= SPREAD_LIMIT)),
        ("start-up from zero at every corner",
         ", ".join(f"{name} {'yes' if ok else 'no'}" for name, ok in started.items()),
         verdict(all(started.values()))),
        (f"sink change from {BOTTOMS[0]:g} to {BOTTOMS[-1]:g} V within {OUTPUT_LIMIT:g}%",
         f"{change:.2f}% ({change_label})", verdict(change <= OUTPUT_LIMIT)),
        (f"own supply current under {SUPPLY_LIMIT * 1e9:g} nA at ff_hot", f"{hot_supply * 1e9:.1f} nA ({hot_label})",
         verdict(hot_supply < SUPPLY_LIMIT)),
        (f"sink near {TARGET * 1e9:g} nA at tt, 27 C", f"{nominal * 1e9:.2f} nA", "for information"),
    ]
    lines += ["Targets", "-------", ""]
    lines += table(("target", "worst case", "result"), rows)
    lines += made
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/studies/ptat"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    ptat = Ptat()
    spice.kit_folder()
    jobs = {("dc", corner.name, temp): (dc, ptat, corner, temp, args.work / f"{corner.name}_{temp:g}")
            for corner in CORNERS for temp in TEMPS}
    jobs |= {("start", corner.name): (startup, ptat, corner, args.work / f"{corner.name}_start") for corner in CORNERS}
    jobs |= {("sample", seed): (sample, ptat, seed, args.work / f"sample{seed}") for seed in range(1, SAMPLES + 1)}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        done = {key: future.result() for key, future in futures.items()}

    results = {(key[1], key[2]): value for key, value in done.items() if key[0] == "dc"}
    starts = {key[1]: value for key, value in done.items() if key[0] == "start"}
    samples = [done[("sample", seed)] for seed in range(1, SAMPLES + 1)]
    if len(set(samples)) < 2:
        raise spice.SpiceError("every mismatch sample gave the same sink current, so no mismatch was drawn")

    command = "make study-splitter-ptat"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(report(ptat, command, results, starts, samples)))


if __name__ == "__main__":
    main()
