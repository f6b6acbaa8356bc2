import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from ..blocks.ota import NFET, PFET, OtaCell
from ..primitives.mos import device_line

TABLE = Path(__file__).resolve().parent / "ota_sizing.csv"
TARGET = 5e-9  # A/V, the reference paper's Gm
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
START = 5.5e-9  # A, tail current of the first operating point
PASSES = 3
FIELDS = ("input_n", "source_n", "diode_n", "thermal_voltage", "tail_current", "gm")

# UT, where the replica holds an input device's source under its well. The reverse bias grows
# with temperature: at 85 C the junction of a well 200 mV under its source, with 20 mV of
# reverse bias, took the tt linear range to 347 mVpp.
SOURCE_UNDER_WELL = 3.0
OUTPUT_DROP = 0.11  # V under vdd, about 4.6 UT, where a splitter holds its input
GATE_OVER_DRAIN = 0.3  # V, keeps the replica's input device saturated at every corner


class SizingError(ValueError):
    pass


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@dataclass(frozen=True)
class Slopes:
    """Slope factors at the bias point.

    input_n is (gm + gmbs) / gm of an input device, so its well couples with 1 - 1 / n. The
    source diode and the gate diode are read as n = I / (gm UT).
    """

    input_n: float
    source_n: float
    diode_n: float

    def __post_init__(self):
        for name in ("input_n", "source_n", "diode_n"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 1:
                raise SizingError(f"slope factor {name} = {value} is not a number of 1 or more")


def side_current(tail: float, ota: OtaCell) -> float:
    """One input device's current at balance: the tail feeds both sides, their gate copies and the bump."""
    return tail / (2 * (1 + ota.copy_ratio) + ota.bump_weight)


def gm(tail: float, ota: OtaCell, slopes: Slopes, ut: float) -> float:
    """Gm at zero input, in A/V, of the difference of the two outputs.

    The well moves a side's current by (1 - 1/n) / UT. The source diode adds n_S UT of
    feedback for each e-fold, and the gate diode n_D UT, which reaches the current through
    the gate's 1/n. The output mirrors are 1:1.
    """
    if tail <= 0 or ut <= 0:
        raise SizingError(f"tail current {tail} and UT {ut} must be positive")
    kappa = 1 / slopes.input_n
    feedback = 1 + slopes.source_n + kappa * slopes.diode_n
    return (1 - kappa) * side_current(tail, ota) / ut / feedback


# BENCH BIAS

def bias_lines(ota: OtaCell, tail_current: float) -> list[str]:
    """Bench bias of the slave OTA from the kit's devices and ideal sources.

    vctrl comes from a diode-connected copy of the tail. The gate line comes from a replica of
    one side, whose input device has its source held SOURCE_UNDER_WELL thermal voltages under
    the common mode and carries a side's current, and whose gate diode carries the gate copy's
    share of it.
    """
    side = side_current(tail_current, ota)
    lines = [f"ITAIL vctrl 0 {tail_current:.4g}"]
    lines += ota.units("TAILCOPY", "vctrl", "vctrl", "vdd", "vdd", PFET, ota.tail, ota.tail_units, ota.tail_series)
    lines += [f"BREPLICA xr cm V = {-SOURCE_UNDER_WELL * BOLTZMANN / CHARGE:.6g} * (temper + 273.15)",
              *[device_line(f"INPUTCOPY{k}", "dr", "gr", "xr", "cm", PFET, *ota.input) for k in range(2)],
              f"IREPLICA dr 0 {side:.4g}",
              f"VSHIFT gr dr {GATE_OVER_DRAIN:g}",
              "EGATE grc 0 gr 0 1",
              device_line("DIODECOPY", "grc", "grc", "vgr", "vss", NFET, *ota.gate_diode),
              f"IDIODE vgr 0 {side * ota.copy_ratio:.4g}",
              "ELINE vg 0 vgr 0 1"]
    return lines


# OPERATING POINT

def operating_deck(ota: OtaCell, tail: float, corner_lines: str, celsius: float, vdd: float, cm: float) -> str:
    device = "msky130_fd_pr__"
    # In weak inversion every device of a string carries the string's gm / I, so the first one stands for it.
    first = "_0" if ota.degeneration_series > 1 else ""
    probes = {"input": f"xdut.xwa0.{device}pfet_01v8_lvt", "source": f"xdut.xsa0{first}.{device}pfet_01v8_lvt",
              "diode": f"xdut.xga.{device}nfet_01v8_lvt"}
    lines = ["* OTA operating point for its sizing", corner_lines, f".temp {celsius}",
             f".param vdd={vdd}", "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCM cm 0 {cm}",
             "EINA ina cm 0 0 0", "EINB inb cm 0 0 0", *bias_lines(ota, tail),
             f"VOA oa 0 {vdd - OUTPUT_DROP:g}", f"VOB ob 0 {vdd - OUTPUT_DROP:g}",
             ota.spice().rstrip(), "Xdut vdd vss ina inb vctrl vg oa ob ota",
             ".option gmin=1e-15 abstol=1e-16 reltol=1e-5", ".control", "op"]
    for name, path in probes.items():
        for quantity in ("id", "gm", "gmbs"):
            lines += [f"let value = abs(@m.{path}[{quantity}])", f"echo {name}_{quantity} = $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slopes_from(found: dict[str, float], ut: float) -> Slopes:
    def get(name):
        if name not in found:
            raise SizingError(f"the operating point printed no {name}")
        return found[name]

    return Slopes(input_n=(get("input_gm") + get("input_gmbs")) / get("input_gm"),
                  source_n=get("source_id") / (get("source_gm") * ut),
                  diode_n=get("diode_id") / (get("diode_gm") * ut))


def size(work: Path, ota: OtaCell | None = None) -> dict[str, float]:
    """Tail current for the target Gm at tt, 27 C, 1.8 V and a common mode of 0.8 V, from the
    kit's slope factors at that tail current, found again until it settles."""
    from ..spice import CORNERS, kit_corner, one, run
    ota = OtaCell() if ota is None else ota
    corner = CORNERS[0]
    ut = thermal_voltage(corner.temp)
    tail = START
    for step in range(PASSES):
        deck = operating_deck(ota, tail, kit_corner(corner.process, corner.passives), corner.temp, corner.vdd, 0.8)
        found = run(deck, work, f"sizing_{step}")
        slopes = slopes_from({name: one(found, name) for name in found}, ut)
        tail *= TARGET / gm(tail, ota, slopes, ut)
    return {"input_n": slopes.input_n, "source_n": slopes.source_n, "diode_n": slopes.diode_n,
            "thermal_voltage": ut, "tail_current": tail, "gm": gm(tail, ota, slopes, ut)}


# TABLE

def write_table(values: dict[str, float], path: Path = TABLE) -> None:
    lines = ["# Generated by `make ota-sizing` from iguana_ladder/sizing/ota.py: the kit's slope factors "
             "at the bias point (tt, 27 C, 1.8 V, common mode 0.8 V) and the tail current for 5 nA/V.",
             "quantity,value"]
    lines += [f"{name},{values[name]:.6g}" for name in FIELDS]
    path.write_text("\n".join(lines) + "\n")


def read_table(path: Path = TABLE) -> dict[str, float]:
    if not path.is_file():
        raise SizingError(f"{path} does not exist; run make ota-sizing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line == "quantity,value":
            continue
        name, _, text = line.partition(",")
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"{path}, line {number}: {line!r} is not a name and a number") from None
        if name not in FIELDS or name in values or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}, line {number}: {line!r} is unknown, repeated or not positive")
        values[name] = value
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise SizingError(f"{path} lacks {', '.join(missing)}")
    return values


def read_tail_current(path: Path = TABLE) -> float:
    return read_table(path)["tail_current"]


def main() -> None:
    parser = argparse.ArgumentParser(description="Size the OTA's tail current for its Gm.")
    parser.add_argument("--work", type=Path, default=Path("build/sizing/ota"))
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args()
    values = size(args.work)
    write_table(values, args.out)
    for name in FIELDS:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
