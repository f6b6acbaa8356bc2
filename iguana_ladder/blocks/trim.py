from dataclasses import dataclass

from ..primitives.mos import device_line, junctions

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@dataclass(frozen=True)
class TrimCell:
    """Signed current trim from a reference current: a sign bit and a binary magnitude.

    ims feeds a diode of reference_units nfet units, and bit k steers the drains of 2**k like
    units either to the sum or to vdd, so every unit stays saturated and the gate line never
    moves with the word. A step is ims / reference_units. The sum is sunk from out, or with
    sign high turned by a 1:1 pfet mirror and sourced into out.

    Every nfet unit has a short device in series on the same gate line, which holds the unit's
    drain at about ln(1 + S_cascode / S_unit) UT at any current. Without it the lvt nfet's drain
    dependence would put the units, a volt above the diode, tens of percent over its current.
    """

    name: str = "trim"
    bits: int = 6
    reference_units: int = 16
    unit: tuple[float, float] = (0.42, 20.0)  # um, W and L of an nfet unit
    cascode: tuple[float, float] = (2.0, 1.0)  # um, over each nfet unit
    switch: tuple[float, float] = (0.42, 1.0)  # um, steering and sign switches
    mirror: tuple[float, float] = (0.42, 20.0)  # um, each device of a pfet mirror unit
    mirror_series: int = 2
    mirror_units: int = 4  # on each side
    mirror_cascode: tuple[float, float] = (1.0, 1.0)  # um, under each diode unit of the pfet mirror
    source_switch: tuple[float, float] = (0.42, 8.0)  # um, from the pfet mirror to out
    logic: tuple[float, float] = (0.42, 1.0)  # um, the inverters

    def __post_init__(self):
        for count in (self.bits, self.reference_units, self.mirror_series, self.mirror_units):
            if count < 1:
                raise ValueError("every device needs at least one unit")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", "ims", "out", "sign", *[f"m{k}" for k in range(self.bits)])

    @property
    def full_scale(self) -> int:
        return 2 ** self.bits - 1

    def step(self, ims: float) -> float:
        """Current of one step, in A, from the reference current."""
        return ims / self.reference_units

    def nfet_unit(self, name: str, drain: str) -> list[str]:
        node = f"u{name.lower()}"
        return [device_line(name, node, "ims", "vss", "vss", NFET, *self.unit) + junctions(self.unit[0], shared=False),
                device_line(f"{name}C", drain, "ims", node, "vss", NFET, *self.cascode)
                + junctions(self.cascode[0], shared=False)]

    def pfet_units(self, prefix: str, drain: str, count: int) -> list[str]:
        w, l = self.mirror
        lines = []
        for k in range(count):
            nodes = ["vdd", *[f"{prefix.lower()}{k}_{j}" for j in range(1, self.mirror_series)], drain]
            lines += [device_line(f"{prefix}{k}" + (f"_{j}" if self.mirror_series > 1 else ""), nodes[j + 1], "turn",
                                  nodes[j], "vdd", PFET, w, l) + junctions(w, shared=True)
                      for j in range(self.mirror_series)]
        return lines

    def switch_line(self, name: str, drain: str, gate: str, source: str, device: str = NFET) -> str:
        bulk = "vdd" if device == PFET else "vss"
        return device_line(name, drain, gate, source, bulk, device, *self.switch) + junctions(self.switch[0], shared=False)

    def inverter(self, name: str, source: str, output: str) -> list[str]:
        return [device_line(f"{name}P", output, source, "vdd", "vdd", PFET, *self.logic),
                device_line(f"{name}N", output, source, "vss", "vss", NFET, *self.logic)]

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # REFERENCE DIODE
        for k in range(self.reference_units):
            lines += self.nfet_unit(f"REF{k}", "ims")

        # MAGNITUDE
        for bit in range(self.bits):
            for k in range(2 ** bit):
                lines += self.nfet_unit(f"B{bit}U{k}", f"b{bit}")
            lines += self.inverter(f"INV{bit}", f"m{bit}", f"mb{bit}")
            lines += [self.switch_line(f"SUM{bit}", "sum", f"m{bit}", f"b{bit}"),
                      self.switch_line(f"DUMP{bit}", "vdd", f"mb{bit}", f"b{bit}")]

        # SIGN
        lines += self.inverter("INVS", "sign", "signb")
        lines += [self.switch_line("SINK", "out", "signb", "sum"), self.switch_line("TURN", "turn", "sign", "sum")]

        # SOURCE MIRROR
        # The output units sit a few UT under vdd at out, so the diode's long units are held there
        # by a short device below them. While the trim sinks, the mirror's gate sits at vdd and its
        # units leak, so their drain is parked at vss and the long switch to out is held off with
        # its gate over both its terminals.
        lines += self.pfet_units("PD", "pd", self.mirror_units)
        lines += [device_line(f"PC{k}", "turn", "turn", "pd", "vdd", PFET, *self.mirror_cascode)
                  + junctions(self.mirror_cascode[0], shared=False) for k in range(self.mirror_units)]
        lines += self.pfet_units("PO", "po", self.mirror_units)
        lines += [device_line("SOURCE", "out", "signb", "po", "vdd", PFET, *self.source_switch)
                  + junctions(self.source_switch[0], shared=False),
                  device_line("PARK", "po", "signb", "vss", "vss", NFET, *self.unit) + junctions(self.unit[0], shared=False)]

        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
