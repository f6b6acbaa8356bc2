import pytest

from iguana_ladder import spice
from iguana_ladder.benches import low_current
from iguana_ladder.benches.low_current import (Judged, KitDevice, LowCurrentError, NetlistError, Point, by_ratio,
                                                classify, is_miss, kit_devices, ratio, read_points)

PICO = 1e-12

TWO_LEVELS = """* two levels below the top
.subckt leaf a b vdd vss
XN a b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.14 as=0.14 pd=1.28 ps=1.28
XP a b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8
.ends leaf
.subckt middle x y vdd vss
XL0 x y vdd vss leaf
XL1 y x vdd vss leaf
XR x y vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends middle
.subckt top in out vdd vss
XM in out vdd vss middle
XD out in vss
+ vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1
.ends top
"""

UNDEFINED = """* an instance of a subcircuit that is not there
.subckt middle x y vdd vss
XL0 x y vdd vss leaf
.ends middle
.subckt top in out vdd vss
XM in out vdd vss middle
.ends top
"""


def device(name="xdut.xm.xn", polarity="n"):
    return KitDevice(name, f"sky130_fd_pr__{polarity}fet_01v8_lvt", ("d", "g", "s", "b"), "W=1 L=20")


# JUDGEMENT

@pytest.mark.parametrize("current, zero, miss", [(2.99, 1.0, True), (3.01, 1.0, False),
                                                 (-2.99, -1.0, True), (-3.01, -1.0, False)])
def test_judgement_just_past_the_limit(current, zero, miss):
    assert ratio(current * PICO, zero * PICO) == pytest.approx(abs(current))
    assert is_miss(current * PICO, zero * PICO) is miss


def test_zero_or_missing_zero_drive_current_is_no_ratio():
    for zero in (0.0, float("nan")):
        with pytest.raises(LowCurrentError):
            ratio(1 * PICO, zero)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_ratio_first(order):
    rows = [Judged("xdut.xa", 0.0, 2 * PICO, 1 * PICO), Judged("xdut.xb", 0.0, 5 * PICO, 1 * PICO),
            Judged("xdut.xc", 0.0, 9 * PICO, 1 * PICO)]
    assert [row.path for row in by_ratio([rows[k] for k in order])] == ["xdut.xa", "xdut.xb", "xdut.xc"]


@pytest.mark.parametrize("vds, expected", [(0.999e-3, "off"), (1.001e-3, "judged"),
                                           (-0.999e-3, "off"), (-1.001e-3, "judged")])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_open_channel_bound(polarity, vds, expected):
    assert classify(polarity, 0.0, vds) == expected


@pytest.mark.parametrize("polarity, vgs, expected", [
    ("n", -0.301, "off"), ("n", -0.299, "judged"), ("n", 0.301, "judged"),
    ("p", 0.301, "off"), ("p", 0.299, "judged"), ("p", -0.301, "judged"),
])
def test_gate_drive_bound(polarity, vgs, expected):
    assert classify(polarity, vgs, 0.5) == expected


# OP VALUES

def log(count, skip=None, garble=None):
    lines = ["Circuit: * op values"]
    for index in range(count):
        if index == skip:
            continue
        for quantity, value in zip(low_current.QUANTITIES, ("2.5E-11", "0.05", "0.4", "-0.1")):
            name = f"{quantity}{index}"
            lines.append(f"{name} = {'' if name == garble else value}")
    return "\n".join(lines) + "\n"


def test_pfet_voltages_take_physical_signs():
    points = read_points(spice.figures(log(2)), [device(), device("xdut.xm.xp", "p")])
    assert (points[0].id, points[0].vgs, points[0].vds, points[0].vbs) == (2.5e-11, 0.05, 0.4, -0.1)
    assert (points[1].id, points[1].vgs, points[1].vds, points[1].vbs) == (2.5e-11, -0.05, -0.4, 0.1)


def test_name_without_number_fails():
    with pytest.raises(spice.SpiceError):
        read_points(spice.figures(log(2, garble="vds1")), [device(), device("xdut.xm.xp", "p")])


def test_garbled_number_fails():
    with pytest.raises(spice.SpiceError):
        read_points(spice.figures(log(1).replace("0.4", "0.4.1")), [device()])


def test_device_missing_from_log_fails():
    with pytest.raises(spice.SpiceError):
        read_points(spice.figures(log(3, skip=1)), [device(), device("xdut.xm.xp", "p"), device("xdut.xm.xq")])


# HIERARCHY

def test_walk_two_levels():
    found = kit_devices(TWO_LEVELS, "top", "xdut")
    assert [item.path for item in found] == ["xdut.xm.xl0.xn", "xdut.xm.xl0.xp", "xdut.xm.xl1.xn",
                                             "xdut.xm.xl1.xp", "xdut.xm.xr", "xdut.xd"]
    first = found[0]
    assert first.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert first.parameters == "W=1 L=8 ad=0.14 as=0.14 pd=1.28 ps=1.28"
    assert first.vector("id") == "@m.xdut.xm.xl0.xn.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert found[5].nodes == ("out", "in", "vss", "vss")
    assert [item.path for item in low_current.fets(found)] == [item.path for item in found if item.path != "xdut.xm.xr"]


def test_walk_fails_on_undefined_subcircuit():
    with pytest.raises(NetlistError, match="leaf"):
        kit_devices(UNDEFINED, "top", "xdut")


def test_walk_fails_on_missing_top():
    with pytest.raises(NetlistError):
        kit_devices(TWO_LEVELS, "integrator", "xdut")


def test_walk_covers_the_integrator():
    found = low_current.fets(kit_devices(low_current.IntegratorCell().spice()))
    assert found and len({item.path for item in found}) == len(found)
    assert all(item.path.startswith("xdut.") for item in found)


# SIMULATION

HAND_DECK = """* pfet_01v8_lvt W 1 L 20 alone, gate, source and bulk at 1.8 V, drain 0.5 V under them
{library}
.temp 85
XP d vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
VDD vdd 0 1.8
VD d 0 1.3
.option gmin=1e-17 abstol=1e-17 reltol=1e-4
.control
op
echo hand = $&i(VD)
.endc
.end
"""


def test_zero_drive_against_hand_deck(tmp_path):
    corner = spice.CORNERS[2]
    assert (corner.process, corner.temp) == ("ff", 85)
    copy = Point(KitDevice("xdut.xp", "sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "W=1 L=20"),
                 id=0.0, vgs=0.0, vds=-0.5, vbs=0.0)
    (check,) = low_current.zero_drive(corner, [copy], tmp_path / "check")
    hand = spice.one(spice.run(HAND_DECK.format(library=spice.kit_corner("ff")), tmp_path / "hand", "hand"), "hand")
    message = f"zero drive {check / PICO:.2f} pA from the check, {hand / PICO:.2f} pA by hand (plan: about 55 pA)"
    assert abs(check) == pytest.approx(abs(hand), rel=0.02), message
