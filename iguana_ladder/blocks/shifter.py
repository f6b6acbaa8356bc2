from dataclasses import dataclass

from ..primitives.mos import device_line

NATIVE = "nfet_03v3_nvt"
NFET = "nfet_01v8_lvt"


@dataclass(frozen=True)
class ShifterCell:
    """A native source follower that copies a node onto one of the OTA's input wells.

    The follower's gate is the only load on the copied node, so the wells' junctions, which
    leak about 16 pA at 85 C, draw on the follower's bias instead of on out.
    """

    name: str = "shifter"
    follower: tuple[float, float] = (8.0, 0.9)  # um, the kit bins nfet_03v3_nvt to L of 0.5 to 0.908 um
    sink: tuple[float, float] = (10.0, 8.0)  # um, on the bias line, five times its diode

    ports = ("vdd", "vss", "copied", "well", "ibias")

    def __post_init__(self):
        if not 0.5 <= self.follower[1] <= 0.908:
            raise ValueError(f"nfet_03v3_nvt is binned only for L of 0.5 to 0.908 um, not {self.follower[1]}")

    def spice(self) -> str:
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            device_line("FOLLOW", "vdd", "copied", "well", "vss", NATIVE, *self.follower),
            device_line("SINK", "well", "ibias", "vss", "vss", NFET, *self.sink),
            f".ends {self.name}",
        ]) + "\n"
