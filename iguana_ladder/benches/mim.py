import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..primitives.mim import DEVICE

FREQUENCY = 1e3  # Hz
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
KIT_CELLS = "sky130_"  # defined by the kit's libraries, not by the netlist
GLOBAL_NETS = {"0"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str  # instance path, x1.xc0_0
    top: str  # flattened nets
    bottom: str
    w: float  # um
    l: float  # um
    count: float = 1.0  # m of the device times that of every instance above it


@dataclass
class Subcircuit:
    ports: list[str]
    cards: list[str]


# NETLIST

def cards(text: str) -> list[str]:
    """Cards in lower case, with continuations joined, comments dropped and no space around '='."""
    found: list[str] = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"the netlist begins with a continuation: {raw.strip()}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    found = [re.sub(r"\{[^{}]*\}", lambda braces: re.sub(r"\s+", "", braces[0]), card) for card in found]
    return [re.sub(r"\s*=\s*", "=", card) for card in found]


def subcircuits(every: list[str]) -> tuple[dict[str, Subcircuit], list[str], set[str]]:
    """Definitions by name, the cards outside them, and the .global nets."""
    definitions: dict[str, Subcircuit] = {}
    outside: list[str] = []
    nets = set(GLOBAL_NETS)
    inside = None
    for card in every:
        words = card.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise NetlistError(f"'{card}' opens a definition inside another")
            if len(words) < 2:
                raise NetlistError(f"'{card}' names no subcircuit")
            inside = Subcircuit(positional(words[2:]), [])
            # ngspice keeps the first of two definitions, so an extracted cell ahead of its schematic wins
            definitions.setdefault(words[1], inside)
        elif words[0] == ".ends":
            if inside is None:
                raise NetlistError(f"'{card}' closes no definition")
            inside = None
        elif words[0] == ".global":
            nets.update(words[1:])
        elif inside is not None:
            inside.cards.append(card)
        else:
            outside.append(card)
    if inside is not None:
        raise NetlistError("the last definition has no .ends")
    return definitions, outside, nets


def positional(words: list[str]) -> list[str]:
    """The words ahead of the first parameter."""
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


def instance(card: str) -> tuple[str, list[str], str, list[str]]:
    """Name, nets, subcircuit and the words that follow them."""
    words = card.split()
    nodes = positional(words[1:])
    if not nodes:
        raise NetlistError(f"'{card}' names no subcircuit")
    return words[0], nodes[:-1], nodes[-1], [word for word in words[1 + len(nodes):] if word != "params:"]


def parameters(card: str, words: list[str]) -> dict[str, str]:
    if any(word.count("=") != 1 or word.startswith("=") for word in words):
        raise NetlistError(f"'{card}' has a parameter that can't be read")
    named = [word.split("=") for word in words]
    if len({key for key, _ in named}) != len(named):
        raise NetlistError(f"'{card}' sets a parameter twice")
    return dict(named)


def multiplier(card: str, words: list[str]) -> float:
    given = [word.split("=", 1)[1] for word in words if word.startswith("m=")]
    if len(given) > 1:
        raise NetlistError(f"'{card}' sets m twice")
    return number(card, "m", given[0]) if given else 1.0


def number(card: str, key: str, text: str) -> float:
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"'{card}': {key} is {text}, not a plain number")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise NetlistError(f"'{card}': {key} is {text}, not a positive number")
    return value


def device(card: str, path: str, nets: list[str], count: float) -> Device:
    name, nodes, cell, words = instance(card)
    if cell != DEVICE:
        raise NetlistError(f"'{card}' names {DEVICE} out of its place")
    if len(nodes) != 2:
        raise NetlistError(f"'{card}': {DEVICE} takes two terminals, not {len(nodes)}")
    given = parameters(card, words)
    missing = [key for key in ("w", "l") if key not in given]
    if missing:
        raise NetlistError(f"'{card}' gives no {' or '.join(missing)}, so the kit's 1 um default would be taken")
    unknown = sorted(set(given) - {"w", "l", "m", "mult"})
    if unknown:
        raise NetlistError(f"'{card}' sets {', '.join(unknown)}, which the bench does not read")
    # The kit's model uses mult only for mismatch, so it is checked and then left out.
    if "mult" in given:
        number(card, "mult", given["mult"])
    return Device(path + name, nets[0], nets[1], number(card, "w", given["w"]), number(card, "l", given["l"]),
                  count * multiplier(card, words))


def devices(text: str) -> list[Device]:
    """Every cap_mim_m3_1 of the netlist that lies between two nets, through its hierarchy.

    The hierarchy starts at the cards outside any definition, or where there are none, at the
    one definition that no other instantiates and that holds a MIM device.
    """
    definitions, outside, global_nets = subcircuits(cards(text))
    for card in outside + [card for cell in definitions.values() for card in cell.cards]:
        if DEVICE in card.split():
            if not card.startswith("x"):
                raise NetlistError(f"'{card}' names {DEVICE} but is no subcircuit instance")
            device(card, "", ["top", "bottom"], 1.0)

    def expand(body: list[str], nets: dict[str, str], path: str, count: float, above: tuple[str, ...]):
        def net(node: str) -> str:
            return nets.get(node, node if node in global_nets else path + node)

        for card in body:
            if not card.startswith("x"):
                continue
            name, nodes, cell, words = instance(card)
            if cell == DEVICE:
                yield device(card, path, [net(node) for node in nodes], count)
            elif cell in definitions:
                if cell in above:
                    raise NetlistError(f"{cell} instantiates itself through {' '.join(above)}")
                ports = definitions[cell].ports
                if len(nodes) != len(ports):
                    raise NetlistError(f"'{card}' joins {len(nodes)} nets to the {len(ports)} ports of {cell}")
                inner = {port: net(node) for port, node in zip(ports, nodes)}
                yield from expand(definitions[cell].cards, inner, f"{path}{name}.", count * multiplier(card, words),
                                  (*above, cell))
            elif not cell.startswith(KIT_CELLS):
                raise NetlistError(f"'{card}' instantiates {cell}, which the netlist does not define")

    if any(not card.startswith(".") for card in outside):
        found = list(expand(outside, {}, "", 1.0, ()))
    else:
        used = {instance(card)[2] for cell in definitions.values() for card in cell.cards if card.startswith("x")}
        tops = {name: list(expand(cell.cards, {port: port for port in cell.ports}, "", 1.0, (name,)))
                for name, cell in definitions.items() if name not in used}
        holding = [name for name, found in tops.items() if found]
        if len(holding) > 1:
            raise NetlistError(f"the netlist has {len(holding)} top cells with MIM devices "
                               f"({', '.join(holding)}), so which one is meant is not known")
        found = tops[holding[0]] if holding else []
    found = [one for one in found if one.top != one.bottom]
    if not found:
        raise NetlistError(f"the netlist holds no {DEVICE} between two nets")
    return found


# SIMULATION

def deck(found: list[Device], header: Path, title: str) -> str:
    lines = [f"* {title}", f".include {header}", ".option gmin=1e-15 abstol=1e-16", "",
             "vtop top 0 dc 0 ac 1", "vbot bot 0 dc 0"]
    for index, one in enumerate(found):
        multiple = "" if one.count == 1 else f" m={one.count:.10g}"
        lines.append(f"xmim{index} top bot {DEVICE} w={one.w:.10g} l={one.l:.10g}{multiple}")
    lines += ["", ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let c_total = mag(i(vbot)) / (2 * pi * {FREQUENCY:g})", "print c_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def total_capacitance(found: list[Device], header: Path, folder: Path, corner: str = "") -> float:
    """Capacitance in F of the devices side by side between two driven nodes."""
    title = f"{len(found)} {DEVICE} devices alone, plate to plate" + (f" at {corner}" if corner else "")
    value = spice.one(spice.run(deck(found, header, title), folder, "mim"), "c_total")
    if not (math.isfinite(value) and value > 0):
        raise spice.SpiceError(f"c_total is {value}, not a positive capacitance")
    return value


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise NetlistError(f"{name} is not set")
    return value


def main() -> int:
    try:
        netlist = Path(environment("SIGNOFF_NETLIST"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        folder = Path(environment("SIGNOFF_DIR"))
        if not netlist.is_file():
            raise NetlistError(f"{netlist} does not exist")
        found = devices(netlist.read_text())
        total = total_capacitance(found, header, folder, os.environ.get("SIGNOFF_CORNER", ""))
    except (NetlistError, spice.SpiceError, OSError) as error:
        print(f"mim: {error}", file=sys.stderr)
        return 1
    print(f"total_pf = {total * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
