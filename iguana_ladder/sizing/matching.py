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
    path = (folder or spice.kit_folder()) / "continuous" / "models_global.spice"
    if not path.is_file():
        raise spice.SpiceError(f"no mismatch cards in {path}")
    match = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)\s*;", path.read_text(), re.M)
    if not match:
        raise spice.SpiceError(f"{path} has no threshold mismatch card for {device}")
    return float(match[1])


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


def mirror_ratios(netlist: Path, cell: str, outputs: int, samples: int, seed: int, current: float,
                  vdd: float, pmos: bool, folder: Path) -> list[float]:
    """Output over input current of every sample, divided by the drawn ratio."""
    found = spice.run(mirror_deck(netlist, cell, samples, seed, current, vdd, pmos, "tt_mm"), folder, "mismatch")
    return [spice.one(found, f"ratio{k}") / outputs for k in range(samples)]


def relative_sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    return statistics.stdev(values) / statistics.mean(values)
