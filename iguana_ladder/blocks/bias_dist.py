from dataclasses import dataclass

from ..primitives.mos import device_line, junctions

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@dataclass(frozen=True)
class BiasDistCell:
    """Copies of the reference for the master-slave loop and the side trim.

    One copy of ibias is turned into two local diodes, one of a single unit and one of
    master_units units in parallel, each fed the same current by a pfet mirror. I_R is
    reference_units copies of the single unit and I_ms one copy of the wide diode's unit, so
    the ratio I_R / I_ms that sets tau is a ratio of unit counts. Every unit carries a short
    device on its gate that holds its drain about 3.5 UT up, so the diodes and the copies see
    the same drain whatever their outer node does. Copied straight from ibias, whose diode's
    drain sits a Vgs up, the lvt units carried 12% less than their count, and a string of 20
    units in series carried 22% more than a twentieth.

    The splitter's diode on ibias sets the line, and the splitter, the output stage and the
    shifters take their sinks from it directly.
    """

    name: str = "bias_dist"
    unit: tuple[float, float] = (2.0, 8.0)  # um, the bias line's unit
    cascode: tuple[float, float] = (4.0, 0.5)  # um, on each unit
    reference_units: int = 12  # I_R over the local current
    master_units: int = 20  # the local current over I_ms
    source_unit: tuple[float, float] = (4.0, 8.0)  # um, each unit of the pfet mirror that sources I_R
    source_cascode: tuple[float, float] = (8.0, 0.5)  # um
    source_units: int = 6
    trim_unit: tuple[float, float] = (1.0, 20.0)  # um, each device of the pfet mirror that sources the trim's I_ms
    trim_series: int = 2
    trim_cascode: tuple[float, float] = (2.0, 1.0)  # um

    ports = ("vdd", "vss", "ibias", "rtop", "rbottom", "sense", "ims")

    def __post_init__(self):
        if min(self.reference_units, self.master_units, self.source_units, self.trim_series) < 1:
            raise ValueError("every copy needs at least one unit")

    @property
    def ratio(self) -> int:
        """I_R over I_ms."""
        return self.reference_units * self.master_units

    def sink(self, prefix: str, drain: str, count: int, gate: str) -> list[str]:
        """count units on a gate line, each under its cascode."""
        lines = []
        for k in range(count):
            lines += [device_line(f"{prefix}{k}", f"{prefix.lower()}{k}", gate, "vss", "vss", NFET, *self.unit)
                      + junctions(self.unit[0], shared=False),
                      device_line(f"{prefix}C{k}", drain, gate, f"{prefix.lower()}{k}", "vss", NFET, *self.cascode)
                      + junctions(self.cascode[0], shared=False)]
        return lines

    def pfet_string(self, prefix: str, drain: str, gate: str, size: tuple[float, float], series: int,
                    cascode: tuple[float, float], count: int) -> list[str]:
        """count pfet strings from vdd on one gate, each with a short device under it on the same gate."""
        end = junctions(size[0], shared=False)
        lines = []
        for k in range(count):
            nodes = ["vdd", *[f"{prefix.lower()}{k}_{j}" for j in range(1, series + 1)]]
            lines += [device_line(f"{prefix}{k}_{j}", nodes[j + 1], gate, nodes[j], "vdd", PFET, *size) + end
                      for j in range(series)]
            lines.append(device_line(f"{prefix}C{k}", drain, gate, nodes[-1], "vdd", PFET, *cascode)
                         + junctions(cascode[0], shared=False))
        return lines

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # LOCAL DIODES
        lines += self.sink("COPY", "cd", 1, "ibias")
        lines += self.pfet_string("CDIODE", "cd", "cd", self.source_unit, 1, self.source_cascode, 1)
        lines += self.pfet_string("CSOURCE", "nb", "cd", self.source_unit, 1, self.source_cascode, 1)
        lines += self.pfet_string("CWIDE", "nm", "cd", self.source_unit, 1, self.source_cascode, 1)
        lines += self.sink("DIODE", "nb", 1, "nb")
        lines += self.sink("WIDE", "nm", self.master_units, "nm")

        # I_R
        lines += self.sink("RSINK", "rbottom", self.reference_units, "nb")
        lines += self.sink("RFEED", "rd", self.reference_units, "nb")
        lines += self.pfet_string("RDIODE", "rd", "rd", self.source_unit, 1, self.source_cascode, self.source_units)
        lines += self.pfet_string("RSOURCE", "rtop", "rd", self.source_unit, 1, self.source_cascode, self.source_units)

        # I_MS
        lines += self.sink("MSINK", "sense", 1, "nm")
        lines += self.sink("MFEED", "md", 1, "nm")
        lines += self.pfet_string("MDIODE", "md", "md", self.trim_unit, self.trim_series, self.trim_cascode, 1)
        lines += self.pfet_string("MSOURCE", "ims", "md", self.trim_unit, self.trim_series, self.trim_cascode, 1)

        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
