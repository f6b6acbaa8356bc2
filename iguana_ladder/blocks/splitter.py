from dataclasses import dataclass

from ..primitives.mos import device_line, junctions
from ..sizing.division import SPLITTER, Splitter
from .ptat import Ptat

UNIT = "pfet_01v8_lvt"
SWITCH = (0.42, 1.0)  # um, W and L of a steering switch

SINK = (20.0, 0.5)  # um, W and L, wide and short for little gate drive
DIODE_L = 8.0  # um, an amplifier's diode loads
NFET_CASCODE = (4.0, 0.5)  # um, on each device of an amplifier's nfet mirror

# A servo amplifier drives a section gate with a fortieth of its pair current, which keeps the
# gate loop slower than the pole of the section's source at tens of pA. Its output devices are
# long, so their leakage at ff_hot stays well under that current.
SERVO_RATIO = 40
SERVO_OUTPUT = (0.42, 16.0)  # um, W and L
# A discard amplifier's output must reach down to a sink gate that sits under the pair's common
# source at cold slow corners, so it has its own sink and a mirror of one.
HOLD_OUTPUT = (2.0, 8.0)  # um


def amplifier(name: str, ratio: int, output: tuple[float, float]) -> str:
    """A symmetrical amplifier whose output mirrors scale the pair's currents down by ratio.

    The nfet pair and its tail run at the bias current. Its pfet diode loads are mirrored to a
    pfet source and, through an nfet mirror, to an nfet sink, so the output swings close to
    both rails. The output follows inp and falls as inn rises.

    Each device of the nfet mirror carries a wide, short device on the same gate, which holds
    its drain a few UT up. Without it the lvt nfet's drain dependence in weak inversion offsets
    the amplifier by about 10 mV, with the mirror's input near vss and its output a volt up.
    """
    width, length = output
    diode = round(width * ratio * DIODE_L / length, 2)
    return "\n".join([
        f".subckt {name} inp inn out vdd vss nbias",
        device_line("PAIRP", "xa", "inp", "tail", "vss", "nfet_01v8_lvt", 4, 8),
        device_line("PAIRN", "xb", "inn", "tail", "vss", "nfet_01v8_lvt", 4, 8),
        device_line("TAIL", "tail", "nbias", "vss", "vss", "nfet_01v8_lvt", 2, 8),
        device_line("LOADA", "xa", "xa", "vdd", "vdd", "pfet_01v8_lvt", diode, DIODE_L),
        device_line("LOADB", "xb", "xb", "vdd", "vdd", "pfet_01v8_lvt", diode, DIODE_L),
        device_line("SOURCE", "out", "xa", "vdd", "vdd", "pfet_01v8_lvt", width, length),
        device_line("TURN", "y", "xb", "vdd", "vdd", "pfet_01v8_lvt", width, length),
        device_line("MIRROR", "ym", "y", "vss", "vss", "nfet_01v8_lvt", width, length),
        device_line("MIRRORC", "y", "y", "ym", "vss", "nfet_01v8_lvt", *NFET_CASCODE),
        device_line("SINK", "om", "y", "vss", "vss", "nfet_01v8_lvt", width, length),
        device_line("SINKC", "out", "y", "om", "vss", "nfet_01v8_lvt", *NFET_CASCODE),
        f".ends {name}",
    ])


def capacitor(name: str, node: str, size: tuple[float, float]) -> str:
    """An nfet gate to vss, inverted wherever the node sits above about 0.6 V."""
    return device_line(name, "vss", node, "vss", "vss", "nfet_01v8_lvt", *size)


def logic() -> str:
    """Long-channel gates of minimum width, which leak little at ff_hot."""
    w, l = 0.42, 1.0

    def n(name, d, g, s):
        return device_line(name, d, g, s, "vss", "nfet_01v8_lvt", w, l)

    def p(name, d, g, s):
        return device_line(name, d, g, s, "vdd", "pfet_01v8_lvt", w, l)

    return "\n".join([
        ".subckt splitter_inv a y vdd vss", p("P", "y", "a", "vdd"), n("N", "y", "a", "vss"), ".ends splitter_inv",
        ".subckt splitter_nor2 a b y vdd vss", p("PA", "m", "a", "vdd"), p("PB", "y", "b", "m"),
        n("NA", "y", "a", "vss"), n("NB", "y", "b", "vss"), ".ends splitter_nor2",
        ".subckt splitter_nand2 a b y vdd vss", p("PA", "y", "a", "vdd"), p("PB", "y", "b", "vdd"),
        n("NA", "y", "a", "m"), n("NB", "m", "b", "vss"), ".ends splitter_nand2",
    ])


def decoder(low: str, high: str, prefix: str) -> list[str]:
    """Two code bits to a thermometer code: t1 = low or high, t2 = high, t3 = low and high, with complements."""
    t = prefix
    return [
        f"X{t}NOR {low} {high} {t}1b vdd vss splitter_nor2", f"X{t}I1 {t}1b {t}1 vdd vss splitter_inv",
        f"X{t}I2A {high} {t}2b vdd vss splitter_inv", f"X{t}I2B {t}2b {t}2 vdd vss splitter_inv",
        f"X{t}NAND {low} {high} {t}3b vdd vss splitter_nand2", f"X{t}I3 {t}3b {t}3 vdd vss splitter_inv",
    ]


@dataclass(frozen=True)
class SplitterCell:
    """Both sides of the current splitter, their code decoding, regulation and bias.

    Each side runs from its input node through three sections to its output drain. The
    section sources are servoed to taps of a resistor string from vdd, and every discard
    node is held at its section's output by an amplifier that drives a pfet sink.
    """

    name: str = "splitter"
    splitter: Splitter = SPLITTER
    w: float = 1.0  # um, unit
    l: float = 8.0
    ptat: Ptat = Ptat()
    feed: int = 8  # pieces of R0's length from vdd to the first section's source
    margin: int = 8  # pieces across each section
    servo_cap: tuple[float, float] = (20.0, 20.0)  # um, W and L of a capacitor on the gates of sections 2 and 3
    hold_cap: tuple[float, float] = (8.0, 16.0)  # um, on each sink gate

    ports = ("vdd", "vss", "sa", "sb", "oa", "ob", "code0", "code1", "code2", "code3", "ibias", "r4")

    def string(self) -> list[tuple[str, str, int]]:
        """Pieces from vdd to the section taps r1 to r3 and to r4, where the outputs are held.

        Each piece is as long as a piece of the PTAT generator's R0, so every drop is a ratio of
        pieces times the generator's n UT ln K and follows UT at any resistor corner.
        """
        taps = ["vdd", "r1", "r2", "r3", "r4"]
        pieces = [self.feed] + [self.margin] * 3
        return [(taps[k], taps[k + 1], pieces[k]) for k in range(4)]

    def drops(self, figure: float) -> list[float]:
        """Each string drop in UT, for a string current of figure UT / R0."""
        return [figure * pieces / self.ptat.r0_pieces for _, _, pieces in self.string()]

    def side(self) -> str:
        first, (second, third) = self.splitter.fixed, self.splitter.steered
        lines = [".subckt splitter_side s o t1 t1b t2 t2b t3 t3b u1 u1b u2 u2b u3 u3b r1 r2 r3 r4 vdd vss nbias pbias"]

        # Without the geometry the model leaks far more from a bare junction than from a drawn one.
        junction, alone = junctions(self.w, shared=True), junctions(SWITCH[0], shared=False)

        def unit(name, drain, gate, source):
            return device_line(name, drain, gate, source, "vdd", UNIT, self.w, self.l) + junction

        # section 1
        lines += [unit(f"S1O{k}", "n1", "g1", "s") for k in range(first.output)]
        lines += [unit(f"S1D{k}", "dis1", "g1", "s") for k in range(first.discard)]

        # steered sections, a pair of switches on every group's drain
        for index, section, source, gate, output, discard, steps in (
            (2, second, "n1", "g2", "n2", "dis2", ("t1", "t2", "t3")),
            (3, third, "n2", "g3", "o", "dis3", ("u1", "u2", "u3")),
        ):
            lines += [unit(f"S{index}F{k}", output, gate, source) for k in range(section.fixed)]
            for g, count in enumerate(section.groups):
                drain = f"d{index}_{g}"
                lines += [unit(f"S{index}G{g}U{k}", drain, gate, source) for k in range(count)]
                lines += [device_line(f"SW{index}O{g}", output, steps[g], drain, "vdd", UNIT, *SWITCH) + alone,
                          device_line(f"SW{index}D{g}", discard, f"{steps[g]}b", drain, "vdd", UNIT, *SWITCH) + alone]

        # servo of each section's source, and regulation of each discard node
        lines += ["XSERVO1 r1 s g1 vdd vss nbias splitter_servo",
                  "XSERVO2 r2 n1 g2 vdd vss nbias splitter_servo",
                  "XSERVO3 r3 n2 g3 vdd vss nbias splitter_servo"]
        # Section 3's source carries the least current and the most wiring, so its gate gets two.
        lines += [capacitor(name, gate, self.servo_cap) for name, gate in (("CG2", "g2"), ("CG3A", "g3"), ("CG3B", "g3"))]
        # A pfet sink keeps its gate near the discard node, inside the amplifier's output range,
        # where an nfet sink would need a gate below the amplifier's common source.
        # A bleed from the bias keeps current in every discard node, which would otherwise float
        # while its section steers nothing to the discard.
        for k, output, size in ((1, "n1", SINK), (2, "n2", SINK), (3, "r4", SINK)):
            lines += [f"XHOLD{k} {output} dis{k} k{k} vdd vss nbias splitter_hold",
                      device_line(f"SINK{k}", "vss", f"k{k}", f"dis{k}", "vdd", UNIT, *size),
                      device_line(f"BLEED{k}", f"dis{k}", "pbias", "vdd", "vdd", UNIT, 2, 8),
                      capacitor(f"CK{k}", f"k{k}", self.hold_cap)]
        lines.append(".ends splitter_side")
        return "\n".join(lines)

    def spice(self) -> str:
        top = [f".subckt {self.name} {' '.join(self.ports)}",
               device_line("BIAS", "ibias", "ibias", "vss", "vss", "nfet_01v8_lvt", 2, 8),
               device_line("TURN", "pbias", "ibias", "vss", "vss", "nfet_01v8_lvt", 2, 8),
               device_line("PBIAS", "pbias", "pbias", "vdd", "vdd", UNIT, 2, 8)]
        for k, (a, b, pieces) in enumerate(self.string()):
            top += self.ptat.resistor(a, b, f"R{k}", pieces)
        top.append(f"XPTAT vdd vss ibias r4 {self.ptat.name}")
        top += decoder("code0", "code1", "t") + decoder("code2", "code3", "u")
        codes = "t1 t1b t2 t2b t3 t3b u1 u1b u2 u2b u3 u3b"
        top += [f"XA sa oa {codes} r1 r2 r3 r4 vdd vss ibias pbias splitter_side",
                f"XB sb ob {codes} r1 r2 r3 r4 vdd vss ibias pbias splitter_side",
                f".ends {self.name}"]
        parts = [amplifier("splitter_hold", 1, HOLD_OUTPUT), amplifier("splitter_servo", SERVO_RATIO, SERVO_OUTPUT),
                 logic(), self.ptat.spice().rstrip(), self.side()]
        return "\n".join([*parts, *top]) + "\n"
