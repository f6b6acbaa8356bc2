"""Loop gain of the splitter's regulation loops on side A, by voltage injection at each amplifier's inverting input."""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.blocks.splitter import SplitterCell  # noqa: E402


Corner = spice.Corner
# the sign-off corners, then crossings that are hardest on the levels: a slow nfet against a fast
# pfet when cold, and a hot fast part at the lowest supply
CORNERS = spice.CORNERS + (Corner("sf_cold", "sf", 1.62, 0, "high"), Corner("ff_hot_1v62", "ff", 1.62, 85, "low"))

# amplifier instance and the node at its inverting input
LOOPS = {"servo1": ("XSERVO1", "s"), "servo2": ("XSERVO2", "n1"), "servo3": ("XSERVO3", "n2"),
         "hold1": ("XHOLD1", "dis1"), "hold2": ("XHOLD2", "dis2"), "hold3": ("XHOLD3", "dis3")}
WIRED = ("s", "n1", "n2", "dis1", "dis2", "dis3", "k1", "k2", "k3", "g1", "g2", "g3")
PORTS = {"s": "sa"}  # side nodes that are ports of the side, by their name in the bench
# operating levels of side A: gates under vdd, sources off their taps, discards off their outputs
LEVELS = {"gate1_mv": "1000 * (v(vdd) - v({side}g1))", "gate2_mv": "1000 * (v(vdd) - v({side}g2))",
          "gate3_mv": "1000 * (v(vdd) - v({side}g3))",
          "sink1_v": "v({side}k1)", "sink2_v": "v({side}k2)", "sink3_v": "v({side}k3)",
          "source1_mv": "1000 * (v(sa) - v(xdut.r1))", "source2_mv": "1000 * (v({side}n1) - v(xdut.r2))",
          "source3_mv": "1000 * (v({side}n2) - v(xdut.r3))",
          "discard1_mv": "1000 * (v({side}dis1) - v({side}n1))",
          "discard2_mv": "1000 * (v({side}dis2) - v({side}n2))",
          "discard3_mv": "1000 * (v({side}dis3) - v(oa))",
          "tap1_mv": "1000 * (v(vdd) - v(xdut.r1))", "tap4_mv": "1000 * (v(vdd) - v(r4))", "r4_v": "v(r4)"}
FIRST_ITERATIONS = 20  # direct iterations before ngspice's own gmin stepping
RETRY_ITERATIONS = 3000
FALSE_POINT = 0.1  # V, sources away from their taps in all
LEAST_GAIN = 2  # loop gain at the lowest frequency under which the point is false
CODES = (0, 15)
WIRING = (0.1e-12, 1e-12)  # F on every wired node
CURRENT = 5e-9
START, STOP, POINTS = 1e-2, 1e8, 20  # Hz, points a decade


class LoopError(RuntimeError):
    """A loop-gain curve that can't be read or judged."""


# NETLIST
def probe_side(text: str, wiring: float) -> str:
    """A copy of the side subcircuit with an injection source at every loop and wiring on its nodes."""
    start = text.index(".subckt splitter_side ")
    end = text.index(".ends splitter_side", start) + len(".ends splitter_side")
    lines = text[start:end].splitlines()
    lines[0] = lines[0].replace("splitter_side", "splitter_side_probe", 1)
    for name, (instance, node) in LOOPS.items():
        found = [k for k, line in enumerate(lines) if line.split()[0] == instance]
        if len(found) != 1:
            raise LoopError(f"the side has {len(found)} instances named {instance}")
        fields = lines[found[0]].split()
        if fields[2] != node:
            raise LoopError(f"{instance} senses {fields[2]}, not {node}")
        fields[2] = f"{node}_{name}"
        lines[found[0]] = " ".join(fields)
        lines.insert(-1, f"VINJ_{name} {node}_{name} {node} 0 ac 0")
    lines[-1:-1] = [f"CW_{node} {node} vss {wiring:g}" for node in WIRED]
    lines[-1] = ".ends splitter_side_probe"
    return "\n".join(lines)


def deck(corner: Corner, code: int, wiring: float, cell: SplitterCell) -> str:
    text = cell.spice()
    bits = [corner.vdd if code >> k & 1 else 0 for k in range(4)]
    lines = [f"* loop gain at {corner.name}, code {code}, {wiring:g} F of wiring",
             spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp:g}",
             f".option gmin=1e-17 abstol=1e-17 reltol=1e-4 itl1={FIRST_ITERATIONS}",
             text, probe_side(text, wiring),
             f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0", "IBIAS vdd ibias 1e-8",
             f"IA vdd sa {CURRENT}", f"IB vdd sb {CURRENT}", "EOA oa 0 r4 0 1", "EOB ob 0 r4 0 1",
             *[f"VCODE{k} code{k} 0 {bit}" for k, bit in enumerate(bits)],
             f"XDUT vdd vss sa sb oa ob code0 code1 code2 code3 ibias r4 {cell.name}"]
    text = "\n".join(lines).replace(
        "sa oa t1 t1b t2 t2b t3 t3b u1 u1b u2 u2b u3 u3b r1 r2 r3 r4 vdd vss ibias pbias splitter_side\n",
        "sa oa t1 t1b t2 t2b t3 t3b u1 u1b u2 u2b u3 u3b r1 r2 r3 r4 vdd vss ibias pbias splitter_side_probe\n")
    if "splitter_side_probe\n" not in text.split(".subckt splitter_side_probe", 1)[0]:
        raise LoopError("side A is not the probed copy")
    # A false operating point, with the side far from its taps, is solved again by direct
    # iteration, which is slow but finds the true point.
    control = [".control", "op",
               "let away = abs(v(sa) - v(xdut.r1)) + abs(v(xdut.xa.n2) - v(xdut.r3))",
               f"if away > {FALSE_POINT:g}", f"option itl1={RETRY_ITERATIONS}", "op", "end"]
    for name, expression in LEVELS.items():
        control += [f"let level = {expression.format(side='xdut.xa.')}", f"echo {name} = $&level"]
    for name, (_, node) in LOOPS.items():
        source = f"@v.xdut.xa.vinj_{name}[acmag]"
        returned = PORTS[node] if node in PORTS else f"xdut.xa.{node}"
        sweep = f"ac dec {POINTS} {START:g} {STOP:g}"
        gain = f"let low = mag(v({returned})[0] / v(xdut.xa.{node}_{name})[0])"

        # Each ac run solves its own operating point, which can fall into the false one again;
        # the loop gain at the lowest frequency shows it.
        control += [f"alter {source}=1", sweep, gain,
                    f"if low < {LEAST_GAIN:g}", f"option itl1={RETRY_ITERATIONS}", sweep, gain, "end"]
        control += [f"wrdata {name}.txt v({returned}) v(xdut.xa.{node}_{name})", f"alter {source}=0"]
    control += ["echo loops_done = 1", ".endc", ".end", ""]
    return text + "\n" + "\n".join(control)


# FIGURES
def read_curve(path: Path) -> list[tuple[float, complex]]:
    """Frequency and loop gain T = -v(node) / v(injected side) from a wrdata file."""
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    curve = []
    for line in path.read_text().splitlines():
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise LoopError(f"unparsed line in {path}: {line.strip()}") from None
        if len(values) != 6 or not all(math.isfinite(v) for v in values):
            raise LoopError(f"unparsed line in {path}: {line.strip()}")
        returned, injected = complex(values[1], values[2]), complex(values[4], values[5])
        if injected == 0:
            raise LoopError(f"no injected signal in {path}")
        curve.append((values[0], -returned / injected))
    if len(curve) < 2:
        raise LoopError(f"{path} holds no curve")
    return curve


def margins(curve: list[tuple[float, complex]]) -> dict[str, float]:
    """DC gain, unity-gain frequency, phase margin and closed-loop peaking of a loop-gain curve.

    The phase is unwrapped from the first point, and the first fall through unity gain counts.
    A loop whose gain never reaches unity, or starts below it, can't be judged.
    """
    frequencies = [f for f, _ in curve]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise LoopError("frequencies do not rise")
    if abs(curve[0][1]) <= 1:
        raise LoopError(f"loop gain is {abs(curve[0][1]):.3g} at {frequencies[0]:g} Hz, under unity")
    phases, last = [], 0.0
    for _, gain in curve:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    crossing = None
    for k in range(1, len(curve)):
        if abs(curve[k][1]) <= 1 < abs(curve[k - 1][1]):
            a, b = math.log10(abs(curve[k - 1][1])), math.log10(abs(curve[k][1]))
            share = a / (a - b)
            f0, f1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
            crossing = (10 ** (f0 + share * (f1 - f0)), phases[k - 1] + share * (phases[k] - phases[k - 1]))
            break
    if crossing is None:
        raise LoopError("loop gain never falls through unity")
    peaking = max(20 * math.log10(abs(gain / (1 + gain))) for _, gain in curve)

    # A phase that has risen through a whole turn by the crossing is the same phase one turn down.
    margin = (180 + crossing[1] + 180) % 360 - 180
    return {"dc_db": 20 * math.log10(abs(curve[0][1])), "unity_hz": crossing[0],
            "margin_deg": margin, "peaking_db": peaking}


def worst(results: dict) -> dict[str, tuple[float, str]]:
    """Least phase margin and most peaking over all runs, with the run that gave each."""
    if not results:
        raise LoopError("no loop was run")
    least = min(results.items(), key=lambda item: item[1]["margin_deg"])
    most = max(results.items(), key=lambda item: item[1]["peaking_db"])
    return {"margin_deg": (least[1]["margin_deg"], least[0]), "peaking_db": (most[1]["peaking_db"], most[0])}


# RUNS
def run(corner: Corner, code: int, wiring: float, cell: SplitterCell, work: Path) -> dict:
    folder = work / f"{corner.name}_c{code}_w{wiring * 1e15:g}f"
    found = spice.run(deck(corner, code, wiring, cell), folder, "loops")
    spice.one(found, "loops_done")
    loops = {name: margins(read_curve(folder / f"{name}.txt")) for name in LOOPS}
    return loops, {name: spice.one(found, name) for name in LEVELS}


def table(results: dict) -> str:
    """Phase margin and peaking of every loop, a row for each corner, code and wiring."""
    rows = ["   * - Corner\n     - Code\n     - Wiring (pF)\n" +
            "".join(f"     - {name}\n" for name in LOOPS).rstrip("\n")]
    for corner, code, wiring in sorted({key[:3] for key in results}):
        cells = [results[(corner, code, wiring, name)] for name in LOOPS]
        rows.append(f"   * - {corner}\n     - {code}\n     - {wiring * 1e12:g}\n" +
                    "".join(f"     - {cell['margin_deg']:.0f} / {cell['peaking_db']:.1f}\n"
                            for cell in cells).rstrip("\n"))
    return ".. list-table::\n   :header-rows: 1\n\n" + "\n".join(rows) + "\n"


def level_table(levels: dict) -> str:
    """Operating levels of side A by corner and code, from the runs with the least wiring."""
    names = list(LEVELS)
    rows = ["   * - Corner\n     - Code\n" + "".join(f"     - {name}\n" for name in names).rstrip("\n")]
    for (corner, code), found in sorted(levels.items()):
        rows.append(f"   * - {corner}\n     - {code}\n" +
                    "".join(f"     - {found[name]:.3g}\n" for name in names).rstrip("\n"))
    return ".. list-table::\n   :header-rows: 1\n\n" + "\n".join(rows) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    cell = SplitterCell()
    cases = [(corner, code, wiring) for corner in CORNERS for code in CODES for wiring in WIRING]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = list(pool.map(lambda case: run(*case, cell, arguments.work), cases))
    results = {(corner.name, code, wiring, loop): figure
               for (corner, code, wiring), (loops, _) in zip(cases, done) for loop, figure in loops.items()}
    levels = {(corner.name, code): found for (corner, code, wiring), (_, found) in zip(cases, done)
              if wiring == min(WIRING)}
    least, most = worst(results).values()
    text = ("..\n   Generated by studies/splitter_loops.py (make study-splitter-loops); edit the script, "
            "not this file.\n\nLoop gain\n---------\n\nEach cell gives the phase margin in degrees and the "
            "closed-loop peaking in dB.\n\n" + table(results))
    text += (f"\nLeast phase margin {least[0]:.0f} deg ({', '.join(map(str, least[1]))}); "
             f"most peaking {most[0]:.1f} dB ({', '.join(map(str, most[1]))}).\n")
    text += "\nLevels\n------\n\n" + level_table(levels)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
