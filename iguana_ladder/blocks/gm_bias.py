from dataclasses import dataclass, field

from ..primitives.mos import device_line, junctions
from .ota import OtaCell
from .shifter import ShifterCell

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_W = 0.35  # um


@dataclass(frozen=True)
class GmBiasCell:
    """Master-slave bias: a copy of the slave OTA held to a Gm of I_ms / dV_ref.

    The master's inputs are rtop and rbottom, the ends of R_comp, whose middle a unity-gain
    buffer holds at inp. bias_dist sources I_R into rtop and sinks it from rbottom, so the
    ends sit dV_ref / 2 either side of inp, and each reaches the master's wells through a
    follower matched to the slave's. The master's ob drains into an nfet diode from which
    bias_dist also sinks I_ms, and the diode's copy takes the rest from oa at node ka.
    ka moves vctrl through a driver on the tails' diode until ob minus oa is I_ms.

    A second loop sets the pair's gate line vg, so that the master's sources sit about 3 UT
    under its wells.
    """

    name: str = "gm_bias"
    master: OtaCell = field(default_factory=lambda: OtaCell(name="master_ota", quiescent_units=0, probes=True))
    shifter: ShifterCell = field(default_factory=ShifterCell)
    pieces: int = 24  # res_high_po pieces in each half of R_comp
    piece_length: float = 20.0  # um
    unit: tuple[float, float] = (2.0, 8.0)  # um, the bias line's unit
    buffer_pair: tuple[float, float] = (4.0, 8.0)  # um
    buffer_tail_units: int = 2
    buffer_cap: tuple[float, float] = (10.0, 10.0)  # um, pfet gate on the buffer's output
    sense: tuple[float, float] = (1.0, 16.0)  # um, each nfet unit of the I_ms comparison, narrow so that
    # the diode sits high enough for the I_ms string's drain
    sense_cascode: tuple[float, float] = (16.0, 0.5)  # um, on each sense unit
    sense_units: int = 4
    driver: tuple[float, float] = (2.0, 8.0)  # um, from ka to vctrl
    limit_units: int = 2  # bias-line units under the driver
    loop_cap: tuple[float, float] = (20.0, 20.0)  # um, each pfet gate on ka
    loop_caps: int = 4
    servo_ratio: int = 27  # source-side units of the gate-line amplifier for each well-side unit
    servo_tail_units: int = 1
    servo_cap: tuple[float, float] = (20.0, 20.0)  # um, pfet gate on vg
    kick: tuple[float, float] = (0.42, 1.0)  # um, start-up switch
    kick_sink: tuple[float, float] = (0.42, 20.0)  # um
    kick_sense: tuple[float, float] = (4.0, 20.0)  # um, a tail device on vctrl

    ports = ("vdd", "vss", "inp", "ibias", "rtop", "rbottom", "sense", "vctrl", "vg")

    def __post_init__(self):
        if self.pieces < 1 or self.sense_units < 1 or self.loop_caps < 0 or self.servo_ratio < 1:
            raise ValueError("R_comp, the sense mirror and the servo need at least one unit each")

    def resistance(self, sheet: float, delta_w: float = 0.0) -> float:
        """R_comp in ohms for a sheet resistance in ohm/sq and a width correction in um."""
        return 2 * self.pieces * self.piece_length * sheet / (RESISTOR_W + delta_w)

    def half(self, top: str, bottom: str, prefix: str) -> list[str]:
        nodes = [top, *[f"{prefix.lower()}{k}" for k in range(1, self.pieces)], bottom]
        return [f"X{prefix}{k} {nodes[k]} {nodes[k + 1]} vss {RESISTOR} w={RESISTOR_W:g} l={self.piece_length:g}"
                for k in range(self.pieces)]

    def spice(self) -> str:
        return self.shifter.spice() + self.body()

    def body(self) -> str:
        """The master and this cell, without the shifter that the integrator defines once."""
        unit = junctions(self.unit[0], shared=False)

        def nfet(name, drain, gate, source, size):
            return device_line(name, drain, gate, source, "vss", NFET, *size) + junctions(size[0], shared=False)

        def pfet(name, drain, gate, source, size):
            return device_line(name, drain, gate, source, "vdd", PFET, *size) + junctions(size[0], shared=False)

        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # R_COMP AND ITS BUFFER
        lines += self.half("rtop", "mid", "RTOP") + self.half("mid", "rbottom", "RBOT")
        lines += [nfet("BUFIN", "bd", "inp", "bt", self.buffer_pair), nfet("BUFOUT", "mid", "mid", "bt", self.buffer_pair),
                  pfet("BUFLOAD", "bd", "bd", "vdd", self.buffer_pair), pfet("BUFMIRROR", "mid", "bd", "vdd", self.buffer_pair),
                  *[device_line(f"BUFTAIL{k}", "bt", "ibias", "vss", "vss", NFET, *self.unit) + unit
                    for k in range(self.buffer_tail_units)],
                  device_line("BUFCAP", "vdd", "mid", "vdd", "vdd", PFET, *self.buffer_cap)]

        # MASTER
        lines += [f"XSHIFTA vdd vss rtop wa ibias {self.shifter.name}",
                  f"XSHIFTB vdd vss rbottom wb ibias {self.shifter.name}",
                  f"XMASTER vdd vss wa wb vctrl vg ka sense xa xb {self.master.name}"]

        # I_MS COMPARISON
        lines += self.master.units("SD", "sd", "sense", "vss", "vss", NFET, self.sense, self.sense_units)
        lines += self.master.units("SDC", "sense", "sense", "sd", "vss", NFET, self.sense_cascode, self.sense_units)
        lines += self.master.units("SO", "so", "sense", "vss", "vss", NFET, self.sense, self.sense_units)
        lines += self.master.units("SOC", "ka", "sense", "so", "vss", NFET, self.sense_cascode, self.sense_units)
        lines += [device_line(f"CKA{k}", "vdd", "ka", "vdd", "vdd", PFET, *self.loop_cap) for k in range(self.loop_caps)]

        # TAIL LINE
        # The driver's current is limited to a few times the tails' need. Without the limit the
        # master could latch with its sources forward into its wells, where the tail current no
        # longer reaches the outputs and the gate copies overpower the gate-line amplifier.
        lines.append(nfet("DRIVE", "vctrl", "ka", "dl", self.driver))
        lines += [device_line(f"LIMIT{k}", "dl", "ibias", "vss", "vss", NFET, *self.unit) + unit
                  for k in range(self.limit_units)]
        lines += self.master.units("TAILDIODE", "vctrl", "vctrl", "vdd", "vdd", PFET, self.master.tail,
                                   self.master.tail_units, self.master.tail_series)

        # START-UP
        # With the tails off nothing drives ka, so a switch from the bias line pulls on vctrl
        # until a tail device's copy lifts the switch's source above its gate.
        lines += [nfet("KICK", "vctrl", "ibias", "kick", self.kick), nfet("KICKSINK", "kick", "ibias", "vss", self.kick_sink),
                  pfet("KICKSENSE", "kick", "vctrl", "vdd", self.kick_sense)]

        # GATE LINE
        # A symmetrical amplifier drives vg from both rails, because vg must sink the gate
        # diodes' current at any common mode. Its source side is servo_ratio times wider, so it
        # balances with the sources that much under the wells.
        lines += [nfet("LWA", "lp", "wa", "lt", self.unit), nfet("LWB", "lp", "wb", "lt", self.unit)]
        for side in "ab":
            lines += [nfet(f"LX{side.upper()}{k}", "lm", f"x{side}", "lt", self.unit) for k in range(self.servo_ratio)]
        lines += [*[device_line(f"LTAIL{k}", "lt", "ibias", "vss", "vss", NFET, *self.unit) + unit
                    for k in range(self.servo_tail_units)],
                  pfet("LLOADP", "lp", "lp", "vdd", self.unit), pfet("LLOADM", "lm", "lm", "vdd", self.unit),
                  pfet("LSOURCE", "vg", "lp", "vdd", self.unit), pfet("LTURN", "ly", "lm", "vdd", self.unit),
                  nfet("LMIRROR", "ly", "ly", "vss", self.unit), nfet("LSINK", "vg", "ly", "vss", self.unit),
                  device_line("LCAP", "vdd", "vg", "vdd", "vdd", PFET, *self.servo_cap)]

        lines.append(f".ends {self.name}")
        return self.master.spice() + "\n".join(lines) + "\n"
