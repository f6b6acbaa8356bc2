"""Headroom of both splitter sides on transistors, from vdd into out and from out to vss."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from splitter import (CODES, CORNERS, DEVICE, SPLITTER, Corner, Design, replica_currents, steered,  # noqa: E402
                      table, thermal_voltage, unit, worst)

from iguana_ladder import spice  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
CURRENT = 5e-9
SUPPLY_LIMIT = 6  # input currents


def side(prefix: str, corner: Corner, design: Design, servo: bool) -> list[str]:
    """Feeding mirror and the three sections of one side; its last output is node {prefix}n3.

    Each section's gate comes from a replica unit at the planned unit current, or with servo
    from a bench source that the study sets, code by code, until the section's source sits at
    its planned potential, as a servo amplifier would hold it.
    """
    first = SPLITTER.fixed
    top = corner.vdd - design.feed
    sources = [top - k * design.margin for k in range(3)]
    p = prefix
    lines = [
        f"IIN{p} {p}fi 0 {CURRENT}",
        *[f"XFI{p}{k} {p}fi {p}fi vdd vdd {DEVICE} w=5 l=10" for k in range(4)],
        *[f"XFO{p}{k} {p}s1f {p}fi vdd vdd {DEVICE} w=5 l=10" for k in range(4)],
        f"VFEED{p} {p}s1 {p}s1f 0",
    ]
    for k, (source, unit_current) in enumerate(zip(sources, replica_currents(CURRENT)), start=1):
        if servo:
            lines.append(f"VG{p}{k} {p}g{k} 0 {source - 0.3:.6f}")
        else:
            lines.append(f"VR{p}{k} {p}r{k} 0 {source:.6f}")
            lines += [unit(f"R{p}{k}", f"{p}g{k}", f"{p}g{k}", f"{p}r{k}", design),
                      f"IR{p}{k} {p}g{k} 0 {unit_current:.6e}"]

    # section 1 discards held at the section's output, as their regulation will hold them
    lines += [unit(f"{p}S1O0", f"{p}n1", f"{p}g1", f"{p}s1", design)]
    lines += [unit(f"{p}S1D{k}", f"{p}dis1", f"{p}g1", f"{p}s1", design) for k in range(first.discard)]
    lines += [f"VDIS{p} {p}dis1 {p}h1 0", f"BH{p}1 {p}h1 0 V = v({p}n1)"]

    second, third = SPLITTER.steered
    body = steered(2, second, f"{p}n1", f"{p}g2", f"{p}n2", design)
    body += steered(3, third, f"{p}n2", f"{p}g3", f"{p}n3", design)
    for old, new in (("XS", f"X{p}S"), ("VS", f"VS{p}"), ("BH", f"BH{p}"), ("BI", f"BI{p}"), ("Vsel", f"Vsel{p}"),
                     ("v(sel", f"v({p}sel"), (" sel", f" {p}sel"), ("v(off", f"v({p}off"),
                     (" d2_", f" {p}d2_"), (" d3_", f" {p}d3_"), (" h2_", f" {p}h2_"), (" h3_", f" {p}h3_")):
        body = [line.replace(old, new) for line in body]
    lines += body
    lines += [f"VOFF{p}{k} {p}off{k} 0 0" for k in (2, 3)]

    # starting guesses at the planned potentials
    guesses = {f"{p}s1": top, f"{p}n1": sources[1], f"{p}dis1": sources[1], f"{p}n2": sources[2],
               f"{p}n3": top - 3 * design.margin, f"{p}fi": corner.vdd - 0.35}
    lines.append(".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guesses.items()))
    return lines


def targets(corner: Corner, design: Design) -> list[float]:
    """Planned potentials of the three section sources."""
    top = corner.vdd - design.feed
    return [top - k * design.margin for k in range(3)]


def netlist(corner: Corner, design: Design, servo: bool) -> list[str]:
    last = corner.vdd - design.feed - 3 * design.margin
    lines = [f"VDD vdd 0 {corner.vdd}", "VOUTA outa 0 1.0", "VOUTB outb 0 0.6"]

    # side A: a pfet pass device into out, its gate from a replica whose source sits where
    # the last drain must sit, so the gate may rise above the pass device's source
    lines += side("a", corner, design, servo)
    lines += [f"XPA an3 gpa outa vdd {DEVICE} w=1 l=8",
              f"VRPA rpa 0 {last:.6f}", f"XRPA gpa gpa rpa vdd {DEVICE} w=1 l=8", "IRPA gpa 0 1e-12"]

    # side B: the last drain sits at the same potential, and its current enters an nfet
    # regulated-cascode mirror whose output cascode takes its gate from a replica on the input
    lines += side("b", corner, design, servo)
    lines += [f"VHOLDB bn3 0 {last:.6f}", "FIN 0 bx VHOLDB 1",
              f"XMA bx bx 0 0 {NFET} w=0.42 l=20",
              f"XCB outb gcb by 0 {NFET} w=0.42 l=20", f"XMB by bx 0 0 {NFET} w=0.42 l=20",
              "EBX bxc 0 bx 0 1", f"XRC gcb gcb bxc 0 {NFET} w=0.42 l=20", "IRC vdd gcb 1e-12"]
    return lines


def code_lines(code: int, gates: dict | None) -> list[str]:
    output = CURRENT / float(SPLITTER.division(code))
    lines = [f"alter IRPA dc={output:.6e}", f"alter IRC dc={output:.6e}"]
    for (side, k), value in (gates or {}).get(code, {}).items():
        lines.append(f"alter VG{side}{k} dc={value:.6f}")
    for index, step in zip((2, 3), SPLITTER.steps(code)):
        for g in range(len(SPLITTER.steered[index - 2].groups)):
            for p in "ab":
                lines.append(f"alter Vsel{p}{index}_{g} dc={int(g >= step)}")
    lines.append("op")
    probes = {
        "ia": "abs(i(VOUTA))", "ib": "abs(i(VOUTB))", "supply": "abs(i(VDD))",
        "fa": "abs(i(VFEEDa))", "fb": "abs(i(VFEEDb))",
        "feed": "v(vdd) - v(as1)", "pass": "v(an3) - v(outa)", "gate": "v(gpa) - v(an3)",
        "cascode": "v(outb) - v(by)", "mirror": "v(by)", "mirror_in": "v(bx)", "hold": "abs(i(VHOLDB))",
        "as1": "v(as1)", "an1": "v(an1)", "an2": "v(an2)", "bs1": "v(bs1)", "bn1": "v(bn1)", "bn2": "v(bn2)",
        "ag1": "v(ag1)", "ag2": "v(ag2)", "ag3": "v(ag3)", "bg1": "v(bg1)", "bg2": "v(bg2)", "bg3": "v(bg3)",
    }
    for p in "ab":
        probes |= {f"{p}vsd1": f"v({p}s1) - v({p}n1)", f"{p}vsd2": f"v({p}n1) - v({p}n2)",
                   f"{p}vsd3": f"v({p}n2) - v({p}n3)"}
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"echo {name}_{code} = $&{name}"]
    return lines


# Settings tried in turn; a run whose solver gives up at one code is repeated with the next.
SETTINGS = (".option gmin=1e-17 abstol=1e-17 reltol=1e-4 itl1=1000",
            ".option gmin=1e-17 abstol=1e-17 reltol=1e-5 itl1=1000",
            ".option gmin=1e-17 abstol=1e-17 reltol=2e-4 itl1=1000")


def deck(corner: Corner, design: Design, gates: dict | None = None, settings: str = SETTINGS[0]) -> str:
    lines = [f"* splitter headroom at {corner.name}", spice.kit_library(corner.section),
             settings, f".temp {corner.temp:g}"]
    lines += netlist(corner, design, gates is not None)
    lines += [".control"]
    for code in CODES:
        lines += code_lines(code, gates)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SERVO_STEPS = 8  # gate updates at most
SERVO_TOLERANCE = 0.5e-3  # V, from a source to its planned potential


def run(corner: Corner, design: Design, folder: Path, gates: dict | None = None) -> dict:
    for attempt, settings in enumerate(SETTINGS):
        try:
            return solve(corner, design, folder / f"attempt{attempt}", gates, settings)
        except spice.SpiceError:
            if attempt == len(SETTINGS) - 1:
                raise
    raise AssertionError("unreachable")


def servo(corner: Corner, design: Design, folder: Path, start: dict) -> dict:
    """Move each section's gate by its source's distance from plan, from the replica's gates, until all sit on plan.

    A source follows its gate one for one in weak inversion, so each step takes the whole distance.
    """
    planned = targets(corner, design)
    nodes = ("s1", "n1", "n2")
    gates = {code: {(p, k): start[code][f"{p}g{k}"] for p in "ab" for k in (1, 2, 3)} for code in CODES}
    for step in range(SERVO_STEPS):
        found = run(corner, design, folder / f"step{step}", gates)
        miss = max(abs(found[c][f"{p}{nodes[k - 1]}"] - planned[k - 1]) for c in CODES for p in "ab" for k in (1, 2, 3))
        if miss < SERVO_TOLERANCE:
            return found
        for code in CODES:
            for p in "ab":
                for k in (1, 2, 3):
                    gates[code][(p, k)] += planned[k - 1] - found[code][f"{p}{nodes[k - 1]}"]
    raise spice.SpiceError(f"{corner.name}: the section sources are still {1e3 * miss:.1f} mV from plan "
                           f"after {SERVO_STEPS} gate steps")


def solve(corner: Corner, design: Design, folder: Path, gates: dict | None, settings: str) -> dict:
    found = spice.run(deck(corner, design, gates, settings), folder, "headroom")
    names = ("ia", "ib", "fa", "fb", "hold", "supply", "feed", "as1", "an1", "an2", "bs1", "bn1", "bn2",
             "ag1", "ag2", "ag3", "bg1", "bg2", "bg3", "pass", "gate", "cascode", "mirror", "mirror_in",
             "avsd1", "avsd2", "avsd3", "bvsd1", "bvsd2", "bvsd3")
    results = {code: {name: spice.one(found, f"{name}_{code}") for name in names} for code in CODES}

    # Both sides draw their input and the feed from vdd, so anything well above four
    # input currents is a false convergence, which ngspice does not always report.
    for code, figures in results.items():
        if figures["supply"] > SUPPLY_LIMIT * CURRENT:
            raise spice.SpiceError(f"{corner.name} code {code}: the supply carries {figures['supply']:.3e} A, "
                                   "a false convergence")
    return results


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/studies/headroom"))
    args = parser.parse_args()

    design = Design()

    def both(corner):
        replica = run(corner, design, args.work / f"{corner.name}_replica")
        return replica, servo(corner, design, args.work / corner.name, replica)

    with ThreadPoolExecutor(max_workers=3) as pool:
        pairs = list(pool.map(both, CORNERS))
    cases = [(corner, True) for corner in CORNERS] + [(corner, False) for corner in CORNERS]
    results = [pair[1] for pair in pairs] + [pair[0] for pair in pairs]

    def error(figures: dict, side: str, code: int) -> float:
        return 100 * (figures[f"f{side}"] / figures[f"i{side}"] / float(SPLITTER.division(code)) - 1)

    rows, margins = [], []
    for (corner, servoed), found in zip(cases, results):
        bias = "servo" if servoed else "replica"
        ut = thermal_voltage(corner.temp)
        least = min(found[c][f"{p}vsd{k}"] for c in CODES for p in "ab" for k in (1, 2, 3))
        margins.append((corner.name, bias, f"{corner.vdd:g}", f"{corner.temp:g}", f"{1e3 * 4 * ut:.0f}",
                        f"{1e3 * least:.0f}", f"{least / ut:.1f}",
                        f"{worst({c: error(found[c], 'a', c) for c in CODES})[0]:+.2f}",
                        f"{worst({c: error(found[c], 'b', c) for c in CODES})[0]:+.2f}"))
        if not servoed:
            continue
        for code in (0, 3, 12, 15):
            f = found[code]
            rows.append((corner.name, code, f"{error(f, 'a', code):+.2f}", f"{error(f, 'b', code):+.2f}",
                         f"{100 * (f['fa'] / CURRENT - 1):+.2f}",
                         f"{1e3 * f['feed']:.0f}", " / ".join(f"{1e3 * f[f'avsd{k}']:.0f}" for k in (1, 2, 3)),
                         f"{1e3 * f['pass']:.0f}", f"{1e3 * f['gate']:+.0f}",
                         " / ".join(f"{1e3 * f[f'bvsd{k}']:.0f}" for k in (1, 2, 3)),
                         f"{1e3 * f['mirror_in']:.0f} / {1e3 * f['mirror']:.0f} / {1e3 * f['cascode']:.0f}"))

    report = ["..", "   Generated by `make study-splitter-headroom` from studies/splitter_headroom.py; edit the",
              "   script, not this file.", ""]
    report += ["Least section margin", "--------------------", ""]
    report += table(("corner", "gate bias", "vdd (V)", "temp (C)", "4 UT (mV)", "least Vsd (mV)", "in UT",
                     "worst A error (%)", "worst B error (%)"), margins)
    report += ["Paths at four codes, servoed gates", "----------------------------------", ""]
    report += table(("corner", "code", "A error (%)", "B error (%)", "feed error (%)", "feed Vsd (mV)",
                     "A sections Vsd (mV)", "pass Vsd (mV)", "pass Vgs (mV)", "B sections Vsd (mV)",
                     "B mirror in / out / cascode (mV)"), rows)
    args.out.write_text("\n".join(report))


if __name__ == "__main__":
    main()
