from dataclasses import dataclass

from ..primitives.mos import device_line, junctions

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@dataclass(frozen=True)
class CodeDriverCell:
    """A buffer of two inverters for each code bit, into the splitter's decoders.

    The gates are long and of minimum width, because at ff_hot an off lvt device of L 0.35 um
    leaks tens of nA.
    """

    name: str = "code_drv"
    bits: int = 4
    size: tuple[float, float] = (0.42, 1.0)  # um, W and L of every device

    def __post_init__(self):
        if self.bits < 1:
            raise ValueError("the driver needs at least one bit")
        if self.size[1] < 1.0:
            raise ValueError("the drivers' gates must be 1 um or longer")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", *[f"code{k}" for k in range(self.bits)], *[f"drive{k}" for k in range(self.bits)])

    def inverter(self, name: str, source: str, output: str) -> list[str]:
        end = junctions(self.size[0], shared=False)
        return [device_line(f"{name}P", output, source, "vdd", "vdd", PFET, *self.size) + end,
                device_line(f"{name}N", output, source, "vss", "vss", NFET, *self.size) + end]

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for k in range(self.bits):
            lines += self.inverter(f"FIRST{k}", f"code{k}", f"inverted{k}")
            lines += self.inverter(f"SECOND{k}", f"inverted{k}", f"drive{k}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
