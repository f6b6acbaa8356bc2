from dataclasses import dataclass

from ..primitives.mos import device_line, junctions

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"


@dataclass(frozen=True)
class OtaCell:
    """The slave OTA: a bulk-driven pair with source and gate degeneration and a bump pair.

    Each input device is split in two, and each half sits in a well of its own (ABBA), the
    wells of a side being that side's input. vctrl drives only the tails. The pair's gates
    sit on the line vg, each through an nfet diode that carries a quarter of its side's
    current, so a gate follows vg and rises with its own device's current.

    oa falls as ina rises. Each output is the side's pair current, turned twice by 1:1
    mirrors, plus a quiescent source on vctrl.
    """

    name: str = "ota"
    tail: tuple[float, float] = (4.0, 20.0)  # um, W and L of each device of a tail unit
    tail_series: int = 5
    tail_units: int = 12
    quiescent_units: int = 5  # tail units into each output, none allowed
    degeneration: tuple[float, float] = (2.0, 20.0)  # um, each device of a degeneration unit
    degeneration_series: int = 2
    source_units: int = 16
    copy_units: int = 4
    bump_units: int = 20  # in each of the bump's two devices
    input: tuple[float, float] = (80.0, 4.0)  # um, one half of an input device
    gate_diode: tuple[float, float] = (80.0, 2.0)  # um
    load: tuple[float, float] = (8.0, 16.0)  # um, an nfet load or mirror unit
    load_units: int = 4
    mirror: tuple[float, float] = (5.0, 20.0)  # um, each device of an output pfet mirror unit
    mirror_series: int = 5
    mirror_units: int = 4
    nfet_cascode: tuple[float, float] = (16.0, 0.5)  # um, over each nfet mirror unit
    pfet_cascode: tuple[float, float] = (40.0, 0.5)  # um, under each diode unit of the pfet mirror
    probes: bool = False  # the pair's sources xa and xb as ports, for the master's gate-line servo

    @property
    def ports(self) -> tuple[str, ...]:
        base = ("vdd", "vss", "ina", "inb", "vctrl", "vg", "oa", "ob")
        return (*base, "xa", "xb") if self.probes else base

    def __post_init__(self):
        if self.copy_units >= self.source_units:
            raise ValueError("the gate copy must carry less than its source diode")
        for count in (self.tail_units, self.source_units, self.copy_units,
                      self.bump_units, self.load_units, self.mirror_units, self.tail_series,
                      self.degeneration_series, self.mirror_series):
            if count < 1:
                raise ValueError("every device needs at least one unit")
        if self.quiescent_units < 0:
            raise ValueError("the quiescent sources can't have fewer than no units")

    @property
    def copy_ratio(self) -> float:
        return self.copy_units / self.source_units

    @property
    def bump_weight(self) -> float:
        """The bump's current at balance over one side's, as two devices in series act as one
        of half their width."""
        return self.bump_units / (2 * self.source_units)

    @property
    def quiescent_ratio(self) -> float:
        return self.quiescent_units / self.tail_units

    def units(self, prefix: str, drain: str, gate: str, source: str, bulk: str, device: str,
              size: tuple[float, float], count: int, series: int = 1) -> list[str]:
        """count units in parallel, each of series devices in a string on one gate.

        The pfets that carry nA from vdd are strings of long devices. A short string of the same
        area leaks more at ff_hot with no gate drive than the current it must set.
        """
        w, l = size
        lines = []
        for k in range(count):
            nodes = [source, *[f"{prefix.lower()}{k}_{j}" for j in range(1, series)], drain]
            # Every device sits between two others, so its drain and source strips are shared.
            lines += [device_line(f"{prefix}{k}" + (f"_{j}" if series > 1 else ""), nodes[j + 1], gate, nodes[j],
                                  bulk, device, w, l) + junctions(w, shared=True) for j in range(series)]
        return lines

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # TAILS
        lines += self.units("TAIL", "cs", "vctrl", "vdd", "vdd", PFET, self.tail, self.tail_units, self.tail_series)
        for side in "ab":
            lines += self.units(f"Q{side.upper()}", f"o{side}", "vctrl", "vdd", "vdd", PFET, self.tail,
                                self.quiescent_units, self.tail_series)

        # PAIR AND DEGENERATION
        for side in "ab":
            tag, source, gate, drain = side.upper(), f"x{side}", f"g{side}", f"d{side}"
            lines += self.units(f"S{tag}", source, source, "cs", "cs", PFET, self.degeneration, self.source_units,
                                self.degeneration_series)
            lines += self.units(f"C{tag}", gate, source, "cs", "cs", PFET, self.degeneration, self.copy_units,
                                self.degeneration_series)
            lines += [device_line(f"W{tag}{k}", drain, gate, source, f"in{side}", PFET, *self.input)
                      + junctions(self.input[0], shared=False) for k in range(2)]
            lines.append(device_line(f"G{tag}", gate, gate, "vg", "vss", NFET, *self.gate_diode)
                         + junctions(self.gate_diode[0], shared=False))

        # BUMP
        lines += self.units("BA", "bm", "xa", "cs", "cs", PFET, self.degeneration, self.bump_units,
                            self.degeneration_series)
        lines += self.units("BB", "vss", "xb", "bm", "cs", PFET, self.degeneration, self.bump_units,
                            self.degeneration_series)

        # LOADS AND OUTPUT MIRRORS
        # A wide, short device on the gate of each long nfet unit holds its drain a few UT up on
        # both sides of the mirror. Without it the lvt nfet's drain dependence in weak inversion
        # lifts the mirror's gain to about 1.25, with its input at 0.25 V and its output a volt
        # higher. The pfet diode gets the same, which brings its long units down to the few UT
        # that the output units see under the splitter's input.
        for side in "ab":
            tag, drain, turn = side.upper(), f"d{side}", f"p{side}"
            lines += self.units(f"N{tag}", f"nd{side}", drain, "vss", "vss", NFET, self.load, self.load_units)
            lines += self.units(f"NC{tag}", drain, drain, f"nd{side}", "vss", NFET, self.nfet_cascode, self.load_units)
            lines += self.units(f"NO{tag}", f"no{side}", drain, "vss", "vss", NFET, self.load, self.load_units)
            lines += self.units(f"NOC{tag}", turn, drain, f"no{side}", "vss", NFET, self.nfet_cascode, self.load_units)
            lines += self.units(f"P{tag}", f"pd{side}", turn, "vdd", "vdd", PFET, self.mirror, self.mirror_units,
                                self.mirror_series)
            lines += self.units(f"PC{tag}", turn, turn, f"pd{side}", "vdd", PFET, self.pfet_cascode, self.mirror_units)
            lines += self.units(f"PO{tag}", f"o{side}", turn, "vdd", "vdd", PFET, self.mirror, self.mirror_units,
                                self.mirror_series)

        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
