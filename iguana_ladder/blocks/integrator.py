from dataclasses import dataclass, field

from ..primitives.mim import MimArray
from .bias_dist import BiasDistCell
from .code_drv import CodeDriverCell
from .gm_bias import GmBiasCell
from .ota import OtaCell
from .outstage import OutstageCell
from .shifter import ShifterCell
from .splitter import SplitterCell
from .trim import TrimCell

CAP_ARRAY = MimArray("cap_array", rows=4, columns=4, w=23.1, l=23.1)


@dataclass(frozen=True)
class IntegratorCell:
    """The slave OTA with its two level shifters, both splitters, the output stage and the MIM
    capacitor on out.

    out is fed back through its shifter to the OTA's ina, so the loop is a first-order low-pass
    from inp. The side trim sources or sinks its word's current at side A's input. The
    master-slave loop sets the tails' line vctrl and the pair's gate line vg of both OTAs, and
    the bias distribution feeds it and the trim from ibias.
    """

    name: str = "integrator"
    ota: OtaCell = field(default_factory=lambda: OtaCell(name="slave_ota", quiescent_units=0))
    splitter: SplitterCell = field(default_factory=SplitterCell)
    outstage: OutstageCell = field(default_factory=OutstageCell)
    trim: TrimCell = field(default_factory=TrimCell)
    drivers: CodeDriverCell = field(default_factory=CodeDriverCell)
    shifter: ShifterCell = field(default_factory=ShifterCell)
    bias: GmBiasCell = field(default_factory=GmBiasCell)
    distribution: BiasDistCell = field(default_factory=BiasDistCell)
    capacitor: MimArray = CAP_ARRAY

    @property
    def ports(self) -> tuple[str, ...]:
        codes = [f"code{k}" for k in range(self.drivers.bits)]
        trims = [f"trim{k}" for k in range(self.trim.bits + 1)]
        return ("vdd", "vss", "inp", "out", *codes, "ibias", *trims)

    def spice(self) -> str:
        bits = self.drivers.bits
        codes = " ".join(f"code{k}" for k in range(bits))
        drives = " ".join(f"drive{k}" for k in range(bits))
        magnitude = " ".join(f"trim{k}" for k in range(self.trim.bits))
        lines = [f".subckt {self.name} {' '.join(self.ports)}",
                 f"Xshiftout vdd vss out wella ibias {self.shifter.name}",
                 f"Xshiftinp vdd vss inp wellb ibias {self.shifter.name}",
                 f"Xota vdd vss wella wellb vctrl vg sa sb {self.ota.name}",
                 f"Xtrim vdd vss ims sa trim{self.trim.bits} {magnitude} {self.trim.name}",
                 f"Xdrivers vdd vss {codes} {drives} {self.drivers.name}",
                 f"Xsplitter vdd vss sa sb oa ob {drives} ibias r4 {self.splitter.name}",
                 f"Xoutstage vdd vss oa ob out r4 ibias {self.outstage.name}",
                 f"Xcap out vss {self.capacitor.name}",
                 f"Xbias vdd vss inp ibias rtop rbottom sense vctrl vg {self.bias.name}",
                 f"Xdist vdd vss ibias rtop rbottom sense ims {self.distribution.name}",
                 f".ends {self.name}"]
        parts = [self.shifter.spice(), self.ota.spice(), self.trim.spice(), self.drivers.spice(), self.splitter.spice(),
                 self.outstage.spice(), self.capacitor.spice(), self.bias.body(), self.distribution.spice()]
        return "".join(parts) + "\n".join(lines) + "\n"
