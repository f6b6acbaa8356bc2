import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..primitives.mos import check_device


def vth_card(device: str, folder: Path | None = None) -> float:
    """The kit's threshold mismatch constant of one device, in V um (sigma = card / sqrt(W L))."""
    check_device(device, 1.0, 1.0)
    path = (folder or spice.kit_folder() / "continuous") / "models_global.spice"
    if not path.is_file():
        raise spice.KitError(f"{path} does not exist")
    found = re.findall(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise spice.KitError(f"{path} holds {len(found)} threshold mismatch cards for {device}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise spice.KitError(f"{path}: the card for {device} reads {found[0]!r}, not a number") from None


@dataclass(frozen=True)
class MirrorSize:
    label: str
    device: str
    w: float  # um, per finger
    l: float  # um
    input_fingers: int
    output_fingers: int

    def vth_pair_sigma(self, folder: Path | None = None) -> float:
        """Sigma of the threshold difference between the output and the input, in V.

        Every finger draws its own threshold, so a side of n fingers varies as card / sqrt(n W L).
        """
        card = vth_card(self.device, folder)
        area = self.w * self.l
        return card * math.sqrt(1 / (self.input_fingers * area) + 1 / (self.output_fingers * area))

    def ratio_sigma(self, gm_over_id: float, folder: Path | None = None) -> float:
        """Relative sigma of the current ratio at a given gm/Id (1/V)."""
        if gm_over_id <= 0:
            raise ValueError("gm/Id must be positive")
        return gm_over_id * self.vth_pair_sigma(folder)


# MONTE CARLO OF AN EXTRACTED MIRROR

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not match:
        raise spice.SpiceError(f"{netlist} holds no subcircuit {cell}")
    return match[1].split()


def input_finger(netlist: Path) -> str:
    """Instance name of a diode-connected finger on IN."""
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and words[2] == "IN" and "IN" in (words[1], words[3]):
            return words[0].lower()
    raise spice.SpiceError(f"{netlist} has no diode-connected finger on IN")


def mirror_deck(netlist: Path, cell: str, samples: int, seed: int, current: float, vdd: float,
                pmos: bool, section: str) -> str:
    """Many copies of one mirror, each drawing its own mismatch, each output held at its own input.

    The output is held at the input's voltage by a bench source, so that only mismatch
    moves the ratio.
    """
    rail, other = ("vdd", "0") if pmos else ("0", "vdd")
    ports = subckt_ports(netlist, cell)
    lines = [f"* {cell} mismatch, {samples} copies", spice.kit_library(section),
             f".option seed={seed}", ".option gmin=1e-15 abstol=1e-16",
             f".include {netlist}", f"VDD vdd 0 {vdd}"]
    for k in range(samples):
        nets = {"IN": f"in{k}", "OUT": f"out{k}", "S": rail, "B": rail, "VSS": "0"}
        unknown = set(ports) - set(nets)
        if unknown:
            raise spice.SpiceError(f"{cell} has ports {sorted(unknown)} that the mirror bench can't feed")
        lines += [f"XM{k} {' '.join(nets[p] for p in ports)} {cell}",
                  f"I{k} in{k} 0 {current}" if pmos else f"I{k} vdd in{k} {current}",
                  f"VO{k} out{k} hold{k} 0", f"E{k} hold{k} 0 in{k} 0 1"]
    lines += [".control", "op"]
    for k in range(samples):
        lines += [f"let ratio{k} = abs(i(VO{k})) / {current}", f"echo ratio{k} = $&ratio{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_gm_over_id(netlist: Path, cell: str, current: float, vdd: float, pmos: bool, device: str,
                      folder: Path) -> float:
    """gm/Id of one input finger of the extracted mirror at tt, without mismatch."""
    probe = f"@m.xm0.{input_finger(netlist)}.msky130_fd_pr__{device}"
    deck = mirror_deck(netlist, cell, 1, 1, current, vdd, pmos, "tt").replace(".control\nop\n", (
        ".control\nop\n"
        f"let gm = {probe}[gm]\n"
        f"let id = abs({probe}[id])\n"
        "let gmid = gm / id\necho gm_over_id = $&gmid\n"))
    return spice.one(spice.run(deck, folder, "gm_over_id"), "gm_over_id")


def threshold_sensitivity(device: str, w: float, l: float, current: float, vdd: float, step: float,
                          folder: Path) -> float:
    """How far a diode-connected finger's gate moves for a step of the model's delvto, as a fraction."""
    probe = f"@m.x1.msky130_fd_pr__{device}[delvto]"
    pmos = device.startswith("pfet")
    body = "X1 g g vdd vdd" if pmos else "X1 g g 0 0"
    feed = f"I1 g 0 {current}" if pmos else f"I1 vdd g {current}"
    deck = "\n".join([
        f"* delvto step on one {device} finger", spice.kit_library("tt"), f"VDD vdd 0 {vdd}",
        f"{body} sky130_fd_pr__{device} w={w:g} l={l:g}", feed, ".option gmin=1e-15 abstol=1e-16",
        ".control", "op", "let before = v(g)", f"alter {probe} = {step}", "op",
        "let moved = abs(v(g) - op1.before)", "echo gate_moved = $&moved", ".endc", ".end", ""])
    return spice.one(spice.run(deck, folder, "delvto"), "gate_moved") / step


def mirror_ratios(netlist: Path, cell: str, outputs: int, samples: int, seed: int, current: float,
                  vdd: float, pmos: bool, folder: Path) -> list[float]:
    """Output over input current of every sample, divided by the drawn ratio."""
    found = spice.run(mirror_deck(netlist, cell, samples, seed, current, vdd, pmos, "tt_mm"), folder, "mismatch")
    return [spice.one(found, f"ratio{k}") / outputs for k in range(samples)]


def relative_sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    return statistics.stdev(values) / statistics.mean(values)


# TABLE

SIZES = (
    MirrorSize("prim_mirror, 1:4", "pfet_01v8_lvt", 2.0, 2.0, 2, 8),
    MirrorSize("ladder unit pair", "pfet_01v8_lvt", 1.0, 8.0, 1, 1),
    MirrorSize("matched pfet, 500 um2 a side", "pfet_01v8_lvt", 5.0, 10.0, 10, 10),
    MirrorSize("matched nfet, 500 um2 a side", "nfet_01v8_lvt", 5.0, 10.0, 10, 10),
    MirrorSize("pA nfet mirror", "nfet_01v8_lvt", 0.42, 20.0, 2, 2),
)
CURRENT = 5e-9  # A into the input of prim_mirror
SAMPLES = 40
SEED = 1


def table(extracted: Path, folder: Path) -> str:
    gm_over_id = mirror_gm_over_id(extracted, "prim_mirror", CURRENT, 1.8, True, "pfet_01v8_lvt", folder / "op")
    ratios = mirror_ratios(extracted, "prim_mirror", 4, SAMPLES, SEED, CURRENT, 1.8, True, folder / "mismatch")
    measured = relative_sigma(ratios)
    card = SIZES[0].ratio_sigma(gm_over_id)
    step = 0.01
    sensitivity = threshold_sensitivity("pfet_01v8_lvt", 2.0, 2.0, CURRENT / 2, 1.8, step, folder / "delvto")
    needed = {device: 2 * (27 * vth_card(device) / 0.01) ** 2 for device in ("pfet_01v8_lvt", "nfet_01v8_lvt")}
    rows = [(s.label, s.device, f"{s.w:g} x {s.l:g}", f"{s.input_fingers}:{s.output_fingers}",
             f"{1e3 * s.vth_pair_sigma():.2f}", f"{100 * s.ratio_sigma(gm_over_id):.2f}") for s in SIZES]
    header = ("size", "device", "W x L (um)", "fingers in:out", "sigma dVt (mV)", "sigma ratio (%)")
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule_line = "  ".join("=" * w for w in widths)
    lines = [rule_line, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule_line]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule_line)
    return "\n".join([
        "..",
        "   Generated by `make doc-matching` (iguana_ladder/sizing/matching.py) from the extracted",
        "   prim_mirror; edit the generator, not this file.",
        "",
        "Mirror matching",
        "===============",
        "",
        "A relative error d between the two sides of the integrator appears at `out` as about",
        "d x 1 V, so the mirrors that carry the side currents are sized from the kit's mismatch",
        "cards. Every finger draws its own threshold with sigma = card / sqrt(W L), so a side of",
        "n fingers varies as card / sqrt(n W L), and the ratio moves by gm/Id times the threshold",
        "difference of the two sides.",
        "",
        f"The ratio column uses gm/Id = {gm_over_id:.1f} /V, which ngspice gives for an input finger of",
        f"the extracted prim_mirror at tt with {CURRENT * 1e9:g} nA in. Deeper in weak inversion gm/Id",
        "approaches 1/(n UT), about 27 /V at 27 C, and the ratio sigma grows in proportion.",
        "",
        *lines,
        "",
        f"{SAMPLES} mismatch samples of the extracted prim_mirror at tt (seed {SEED}, section tt_mm, each",
        "output held at its own input's voltage by the testbench) give:",
        "",
        f"- mean ratio over the drawn 1:4, {sum(ratios) / len(ratios):.4f}",
        f"- relative sigma of the ratio, {100 * measured:.2f}% against {100 * card:.2f}% from the cards"
        f" ({measured / card:.2f} of it)",
        "",
        "The sampled sigma lies below the card figure, partly because the model's gate voltage",
        f"does not follow a threshold shift one for one. A {1e3 * step:g} mV delvto on one diode-connected",
        f"finger of W 2 um and L 2 um at {CURRENT / 2 * 1e9:g} nA moves its gate by {1e3 * step * sensitivity:.1f} mV"
        f" ({sensitivity:.2f} of the step).",
        "",
        "For d under 1% at one sigma and gm/Id of 27 /V, each side of a matched pair needs about",
        f"{needed['pfet_01v8_lvt']:.0f} um2 of pfet_01v8_lvt or {needed['nfet_01v8_lvt']:.0f} um2 of nfet_01v8_lvt."
        " A 500 um2 pfet side gives",
        f"{100 * 27 * MirrorSize('', 'pfet_01v8_lvt', 5.0, 10.0, 10, 10).vth_pair_sigma():.1f}% there.",
        "",
    ])


def main() -> None:
    import argparse

    parser = argparse.ArgumentParser(description="Write the mirror matching table.")
    parser.add_argument("extracted", type=Path, help="extracted prim_mirror netlist")
    parser.add_argument("out", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/matching"))
    args = parser.parse_args()
    args.out.write_text(table(args.extracted.resolve(), args.work.resolve()))


if __name__ == "__main__":
    main()
