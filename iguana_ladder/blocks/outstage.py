from dataclasses import dataclass

from ..primitives.mos import device_line, junctions
from .splitter import DIODE_L, NFET_CASCODE, SERVO_OUTPUT, SERVO_RATIO, amplifier

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def pfet_amplifier(name: str, ratio: int, output: tuple[float, float], pair: tuple[float, float]) -> str:
    """The pfet-input twin of the splitter's amplifier, for inputs a few hundred mV over vss.

    The output follows inp and falls as inn rises. The pair's nfet diode loads are mirrored to
    an nfet sink and, through a pfet mirror, to a pfet source, both scaled down by ratio.
    """
    width, length = output
    diode = round(width * ratio * DIODE_L / length, 2)
    return "\n".join([
        f".subckt {name} inp inn out vdd vss pbias",
        device_line("PAIRP", "xa", "inp", "tail", "vdd", PFET, *pair),
        device_line("PAIRN", "xb", "inn", "tail", "vdd", PFET, *pair),
        device_line("TAIL", "tail", "pbias", "vdd", "vdd", PFET, 2, 8),
        device_line("LOADA", "xam", "xa", "vss", "vss", NFET, diode, DIODE_L),
        device_line("LOADAC", "xa", "xa", "xam", "vss", NFET, *NFET_CASCODE),
        device_line("LOADB", "xbm", "xb", "vss", "vss", NFET, diode, DIODE_L),
        device_line("LOADBC", "xb", "xb", "xbm", "vss", NFET, *NFET_CASCODE),
        device_line("SINK", "om", "xa", "vss", "vss", NFET, width, length),
        device_line("SINKC", "out", "xa", "om", "vss", NFET, *NFET_CASCODE),
        device_line("TURN", "ym", "xb", "vss", "vss", NFET, width, length),
        device_line("TURNC", "y", "xb", "ym", "vss", NFET, *NFET_CASCODE),
        device_line("MIRROR", "y", "y", "vdd", "vdd", PFET, width, length),
        device_line("SOURCE", "out", "y", "vdd", "vdd", PFET, width, length),
        f".ends {name}",
    ])


def stacked(w: float) -> str:
    """Junctions of a device with its drain on an end strip and its source on a strip shared
    with the device below."""
    end, inner = (dict(pair.split("=") for pair in junctions(w, shared).split()) for shared in (False, True))
    return f" ad={end['ad']} as={inner['as']} pd={end['pd']} ps={inner['ps']}"


@dataclass(frozen=True)
class OutstageCell:
    """Side A's regulated pfet cascode into out, and side B's turned by an nfet mirror.

    oa and ob are the splitter's output drains. Each sees the source of a pfet pass device whose
    gate an amplifier moves until the drain sits at r4, where the splitter holds its last
    discards. Side B's pass device feeds the mirror's input node y, and a follower from y drives
    the mirror's gate, so the gate can sit below the mirror's common source cs. A cascode with a
    fixed gate holds the input drain, and a third amplifier holds the output drain at it.

    Both paths are drawn alike device for device, so the junctions on oa and ob, on y and out,
    and on the two mirror drains leak alike and cancel at out.
    """

    name: str = "outstage"
    passing: tuple[float, float] = (1.0, 20.0)  # um, W and L of each pass device
    cascode: tuple[float, float] = (0.42, 8.0)  # um, each mirror cascode
    mirror: tuple[float, float] = (1.68, 20.0)  # um, each device of a mirror string
    mirror_series: int = 2
    mirror_strings: int = 1
    follower: tuple[float, float] = (40.0, 0.5)  # um
    follower_sink: tuple[float, float] = (0.42, 8.0)  # um, on the bias line
    source_diode: tuple[float, float] = (40.0, 0.5)  # um, sets cs
    cascode_diode: tuple[float, float] = (1.0, 4.0)  # um, sets the input cascode's gate over cs
    dummy: tuple[float, float] = (9.5, 0.35)  # um, the p+ balance on y and on out
    drain_pair: tuple[float, float] = (2.0, 2.0)  # um, input devices of the amplifier on the mirror's drains
    gate_cap: tuple[float, float] = (20.0, 20.0)  # um, each gate capacitor
    gate_caps: int = 2  # on each regulated gate

    ports = ("vdd", "vss", "oa", "ob", "out", "r4", "ibias")

    def __post_init__(self):
        if self.mirror_series < 1 or self.mirror_strings < 1:
            raise ValueError("the mirror needs at least one string of one device")

    def mirror_lines(self, prefix: str, drain: str) -> list[str]:
        lines = []
        for k in range(self.mirror_strings):
            nodes = ["cs", *[f"{prefix.lower()}{k}_{j}" for j in range(1, self.mirror_series)], drain]
            lines += [device_line(f"{prefix}{k}_{j}", nodes[j + 1], "gm", nodes[j], "vss", NFET, *self.mirror)
                      + junctions(self.mirror[0], shared=True) for j in range(self.mirror_series)]
        return lines

    def spice(self) -> str:
        end = junctions(self.passing[0], shared=False)
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # BIAS
        lines += [device_line("TURN", "pbias", "ibias", "vss", "vss", NFET, 2, 8),
                  device_line("PBIAS", "pbias", "pbias", "vdd", "vdd", PFET, 2, 8),
                  device_line("CSFEED", "cs", "pbias", "vdd", "vdd", PFET, 1, 8),
                  device_line("CSDIODE", "cs", "cs", "vss", "vss", NFET, *self.source_diode),
                  device_line("VCFEED", "vc", "pbias", "vdd", "vdd", PFET, 0.42, 8),
                  device_line("VCDIODE", "vc", "vc", "cs", "vss", NFET, *self.cascode_diode)]

        # PASS DEVICES
        for side, drain in (("a", "out"), ("b", "y")):
            tag = side.upper()
            lines += [device_line(f"PASS{tag}", drain, f"g{side}", f"o{side}", "vdd", PFET, *self.passing) + end,
                      f"XREG{tag} r4 o{side} g{side} vdd vss ibias outstage_hold",
                      *[device_line(f"CG{tag}{k}", "vss", f"g{side}", "vss", "vss", NFET, *self.gate_cap)
                        for k in range(self.gate_caps)]]

        # MIRROR
        # The follower puts the mirror's gate a Vgs under y, so the input device can carry less
        # than its current at zero gate drive with its drain still saturated. Each cascode shares
        # its source strip with the top of its mirror string.
        cascode = stacked(self.cascode[0])
        lines += [device_line("FOLLOW", "vdd", "y", "gm", "vss", NFET, *self.follower),
                  device_line("FOLLOWSINK", "gm", "ibias", "vss", "vss", NFET, *self.follower_sink),
                  device_line("CASIN", "y", "vc", "xi", "vss", NFET, *self.cascode) + cascode,
                  device_line("CASOUT", "out", "co", "xo", "vss", NFET, *self.cascode) + cascode,
                  "XREGO xi xo co vdd vss pbias outstage_follow",
                  *[device_line(f"CGO{k}", "vdd", "co", "vdd", "vdd", PFET, *self.gate_cap) for k in range(self.gate_caps)]]

        # BALANCE
        # At ff_hot the n+ junctions on y and under it leak about 1.1 pA, nearly the 1.4 pA that
        # side B carries at code 15, so a p+ junction in a well at vdd feeds y back. Its twin on out keeps the two paths alike.
        lines += [device_line(f"DUMMY{tag}", node, "vdd", node, "vdd", PFET, *self.dummy)
                  + junctions(self.dummy[0], shared=False) for tag, node in (("Y", "y"), ("OUT", "out"))]
        lines += self.mirror_lines("MIN", "xi") + self.mirror_lines("MOUT", "xo")

        lines.append(f".ends {self.name}")
        parts = [amplifier("outstage_hold", SERVO_RATIO, SERVO_OUTPUT),
                 pfet_amplifier("outstage_follow", SERVO_RATIO, SERVO_OUTPUT, self.drain_pair)]
        return "\n".join([*parts, *lines]) + "\n"
