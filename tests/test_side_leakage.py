import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import side_leakage as leakage  # noqa: E402

from iguana_ladder.blocks.splitter import SplitterCell  # noqa: E402

PICO = 1e-12

# the kit's junction parameters of nfet_01v8_lvt and pfet_01v8_lvt, copied by hand
N_CARD = leakage.Card(polarity=1, area=2.75e-3, perimeter=6e-10, emission=1.2928, exponent=2, tnom=30, dwj=2.6e-8)
P_CARD = leakage.Card(polarity=-1, area=2.1483e-5, perimeter=1.4472e-10, emission=1.3632, exponent=5.2, tnom=30, dwj=0)

FAKE_MODELS = """* two cards of one subcircuit
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.model plowvt_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5
+ jss = 2.1483E-5 jsws = 1.4472E-10 njs = 1.3632 xtis = 5.2
+ tnom = 30 dwc = 0 wint = {7.476E-9+sw_activecd}
.ends sky130_fd_pr__pfet_01v8_lvt
"""


# HAND VALUES

def test_densities_at_85c_are_the_reviews():
    # third review: about 0.84 pA/um2 and 0.18 pA/um for n+, and about 130 times less p+ area current
    factor = leakage.saturation_factor(N_CARD, 85)
    assert N_CARD.area * factor == pytest.approx(0.8371, rel=1e-3)
    assert N_CARD.perimeter * factor * 1e6 == pytest.approx(0.18264, rel=1e-3)
    p_factor = leakage.saturation_factor(P_CARD, 85)
    assert P_CARD.area * p_factor == pytest.approx(0.0071987, rel=1e-3)
    assert leakage.saturation_factor(N_CARD, 30) == pytest.approx(1.0)


def test_minimum_n_drain_by_hand():
    # W 0.42 end strip: 0.1197 um2 at 0.8371 pA/um2, and 1.41 um less the gate edge of 0.368 um at 0.18264 pA/um
    expected = (0.1197 * 0.8371 + (1.41 - 0.368) * 0.18264) * PICO + 1e-17 * 0.5
    value = leakage.junction_current(N_CARD, 85, 0.1197, 1.41, 0.42, 0.5)
    assert value == pytest.approx(expected, rel=2e-3)
    assert value == pytest.approx(0.2905 * PICO, rel=1e-3)


def test_unit_drain_by_hand():
    expected = (0.14 * 0.0071987 + (1.28 - 1.0) * 0.048494) * PICO
    assert leakage.junction_current(P_CARD, 85, 0.14, 1.28, 1.0, 0.5, gmin=0) == pytest.approx(expected, rel=2e-3)


def test_bare_junction_takes_ngspices_own_saturation_current():
    assert leakage.junction_current(N_CARD, 85, 0, 0, 0.42, 0.5) == pytest.approx(1e-14 + 0.5e-17, rel=1e-6)
    assert leakage.junction_current(N_CARD, 0, 0, 0, 0.42, 0.5) == pytest.approx(1e-14 + 0.5e-17, rel=1e-6)


def test_p_current_flows_into_its_node_and_n_current_out():
    kit = leakage.Kit(FAKE_MODELS)
    unit = leakage.Element("unit", "pfet_01v8_lvt", 1.0, 8.0, True, 1.4)
    assert unit.hand(kit, 85, 1.98) > 0
    assert leakage.junction_polarity("pfet_01v8_lvt") == -1 and leakage.junction_polarity("nfet_01v8_lvt") == 1


def test_balance_width_by_hand():
    # two end strips of W w: 2 (0.285 w 0.0071987 + (w + 0.57) 0.048494) pA = 0.2905 pA at w = 2.327 um
    kit = leakage.Kit(FAKE_MODELS)
    width = leakage.balance_width(0.2905 * PICO, kit, 85, 1.98)
    assert width == pytest.approx(2.325)
    both = leakage.Element("balance", "pfet_01v8_lvt", width, 0.35, False, 0.5, both=True)
    assert both.hand(kit, 85, 1.98, gmin=0) == pytest.approx(0.2905 * PICO, abs=0.001 * PICO)


@pytest.mark.parametrize("target", [0.0, -0.1 * PICO, 0.01 * PICO])
def test_balance_that_cannot_be_drawn_fails(target):
    with pytest.raises(leakage.LeakageError):
        leakage.balance_width(target, leakage.Kit(FAKE_MODELS), 85, 1.98)


def test_card_without_the_size_or_device_fails():
    kit = leakage.Kit(FAKE_MODELS)
    with pytest.raises(leakage.LeakageError, match="no bin"):
        kit.card("pfet_01v8_lvt", 1.0, 30.0)
    with pytest.raises(leakage.LeakageError, match="no subcircuit"):
        kit.card("nfet_01v8_lvt", 1.0, 8.0)
    with pytest.raises(leakage.LeakageError, match="plain number"):
        leakage.Kit(FAKE_MODELS.replace("jss = 2.1483E-5", "jss = {js_nom}")).card("pfet_01v8_lvt", 1.0, 8.0)


# EXTRACTION

def test_output_drain_holds_sections_3_units_and_switches():
    terminals = leakage.node_terminals(SplitterCell().spice())
    units = [item for item in terminals if item.instance.startswith("XS3F")]
    switches = [item for item in terminals if item.instance.startswith("XSW3O")]
    assert len(units) == 7 and len(switches) == 3 and len(terminals) == 10
    assert all(item.terminal == "d" for item in terminals)
    assert (units[0].area, units[0].perimeter) == (0.14, 1.28)
    assert (switches[0].area, switches[0].perimeter) == (0.1197, 1.41)
    assert units[0].vector("xa") == "@m.xdut.xa.xs3f0.msky130_fd_pr__pfet_01v8_lvt[ibd]"


def test_extraction_of_a_node_without_devices_fails():
    with pytest.raises(leakage.LeakageError, match="no device"):
        leakage.node_terminals(SplitterCell().spice(), "nowhere")
    with pytest.raises(leakage.LeakageError, match="no splitter_side"):
        leakage.node_terminals("* empty\n")


def test_drain_sum_by_hand():
    kit = leakage.Kit(FAKE_MODELS)
    terminals = leakage.node_terminals(SplitterCell().spice())
    unit = (0.14 * 0.0071987 + 0.28 * 0.048494) * PICO
    switch = (0.1197 * 0.0071987 + 0.99 * 0.048494) * PICO
    value = leakage.hand_drain(terminals, kit, 85, 0.56)
    assert value == pytest.approx(7 * unit + 3 * switch + 10 * 1e-17 * 0.56, rel=2e-3)


def test_path_deck_turns_pfet_ibd_into_current_into_the_drain():
    terminals = leakage.node_terminals(SplitterCell().spice())
    deck = leakage.path_deck(leakage.side_path.Run(leakage.FF_HOT, 85.0), terminals)
    assert "-1 * junction_a0" in deck and "+1 * junction_a0" not in deck
    assert deck.index("save all @m.xdut.xa.xs3f0") < deck.index("dc VINPUT")


# LOGS

def path_log(drop: str = "", value: str = "2.48e-13") -> str:
    lines = []
    for point in range(4):
        lines += ["side_a_pa = 1.6", "side_b_pa = 1.6", "mirror_pa = 1.6"]
    for point in range(4):
        lines += ["mirror_vgs = 0.1", f"drain_a = {value}", "drain_b = 2.48e-13", "reverse_a = 0.56",
                  "reverse_b = 0.56"]
    if drop:
        lines.remove(drop)
    return "\n".join(lines) + "\n"


def test_path_log_is_read():
    points = leakage.path_points(path_log(), (1.6e-9, 2.1e-9))
    assert [point.code for point in points] == [0, 0, 15, 15]
    assert points[2].side_b == pytest.approx(1.6 * PICO) and points[2].drain_a == pytest.approx(2.48e-13)


@pytest.mark.parametrize("text", [path_log(drop="drain_b = 2.48e-13"), path_log(value="nan"),
                                  path_log(value="garbled"), "", path_log().replace("mirror_vgs", "mirror_vg")])
def test_missing_or_garbled_path_log_fails(text):
    with pytest.raises(leakage.LeakageError):
        leakage.path_points(text, (1.6e-9, 2.1e-9))


def test_missing_log_file_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="does not exist"):
        leakage.read_log(tmp_path)


def junction_log(drain: float, ibd: float) -> str:
    return f"unit_drain = {drain}\nunit_source = {drain}\nunit_ibd = {ibd}\nunit_ibs = {ibd}\n"


def junction_case():
    kit = leakage.Kit(FAKE_MODELS)
    item = leakage.Element("unit", "pfet_01v8_lvt", 1.0, 8.0, True, 1.42)
    return kit, [item], item.hand(kit, 85, 1.98)


def test_junction_log_agreeing_with_the_card_is_read():
    kit, items, hand = junction_case()
    found = leakage.junction_figures(junction_log(hand, -hand), items, kit, 85, 1.98)
    assert found["unit"].model == pytest.approx(hand)


@pytest.mark.parametrize("drain, ibd", [(2, -1), (1, -2), (-1, 1), (1, 1), (1.011, -1)])
def test_junction_log_off_the_card_fails(drain, ibd):
    kit, items, hand = junction_case()
    with pytest.raises(leakage.LeakageError, match="by the card"):
        leakage.junction_figures(junction_log(drain * hand, ibd * hand), items, kit, 85, 1.98)


def test_junction_log_just_inside_the_tolerance_is_read():
    kit, items, hand = junction_case()
    leakage.junction_figures(junction_log(1.009 * hand, -0.991 * hand), items, kit, 85, 1.98)


@pytest.mark.parametrize("text", ["", "unit_drain = 1e-14\nunit_source = 1e-14\nunit_ibd = -1e-14\n",
                                  junction_log(1e-14, -1e-14).replace("unit_ibs = -1e-14", "unit_ibs = x")])
def test_missing_or_garbled_junction_log_fails(text):
    kit, items, _ = junction_case()
    with pytest.raises(leakage.LeakageError):
        leakage.junction_figures(text, items, kit, 85, 1.98)


def test_terminal_current_is_allowed_its_resolution_only():
    assert leakage.agrees(5.2e-18, 5.1e-18, floor=leakage.TERMINAL_RESOLUTION)
    assert not leakage.agrees(5.2e-18, 5.1e-18)
    assert not leakage.agrees(5.1e-18 + 5.1e-18, 5.1e-18, floor=leakage.TERMINAL_RESOLUTION)


FLOOR_LOG = "string_a = 2e-14\nsingle_a = 9e-14\nstring_a = 6.5e-14\nsingle_a = 2.7e-13\nquoted_a = 9.2e-13\n"


def test_floor_log_is_read_by_vgs():
    floor = leakage.floor_figures(FLOOR_LOG)
    assert floor.string == {-0.2: 2e-14, 0.0: 6.5e-14}
    assert floor.single[0.0] == 2.7e-13 and floor.quoted == 9.2e-13


@pytest.mark.parametrize("text", [FLOOR_LOG.replace("quoted_a = 9.2e-13\n", ""), FLOOR_LOG.replace("2e-14", "-2e-14"),
                                  FLOOR_LOG.replace("6.5e-14", "bad"), ""])
def test_missing_or_garbled_floor_log_fails(text):
    with pytest.raises(leakage.LeakageError):
        leakage.floor_figures(text)


# JUDGEMENT

def net(code: int, value: float, apart: float = 0.0) -> leakage.Net:
    """A net of the given value in pA whose drains are the given fraction apart."""
    drain = 0.3 * PICO
    return leakage.Net(code, drain, drain * (1 - apart), value * PICO - apart * drain)


def test_net_by_hand():
    point = leakage.PathPoint(15, 2.1e-9, 1.6e-12, 0.1, 0.25e-12, 0.25e-12, 0.56, 0.56)
    stage = {"cascode_source": 0.078e-12, "cascode_drain": 0.078e-12, "mirror_out": -0.29e-12, "mirror_in": -0.29e-12}
    none = leakage.net_at_out(point, stage, ((), (), ()))
    assert none.net == pytest.approx(0.156e-12)
    assert none.mismatch == pytest.approx((0.328 - (-0.04)) / 0.328)
    balanced = leakage.net_at_out(point, {**stage, "out": 0.212e-12, "mi": 0.368e-12}, ((), ("out",), ("mi",)))
    assert balanced.net == pytest.approx(0.0, abs=1e-18) and balanced.mismatch == pytest.approx(0.0, abs=1e-9)


def test_net_value_is_built_as_intended():
    assert net(0, 0.02).net == pytest.approx(0.02 * PICO)
    assert net(0, 0.02, 0.04).mismatch == pytest.approx(0.04)


def test_worst_net_takes_the_largest_magnitude_in_either_order():
    first, second = net(0, 0.02), net(15, -0.025)
    assert leakage.worst_net([first, second]) is second
    assert leakage.worst_net([second, first]) is second


def test_worst_match_takes_the_largest_in_either_order():
    first, second = net(0, 0.0, 0.03), net(15, 0.0, 0.045)
    assert leakage.worst_match([first, second]) is second
    assert leakage.worst_match([second, first]) is second


@pytest.mark.parametrize("value, apart, expected", [
    (0.0299, 0.0, True), (0.0301, 0.0, False), (-0.0301, 0.0, False),
    (0.0, 0.0499, True), (0.0, 0.0501, False),
])
def test_limits_just_either_side(value, apart, expected):
    assert leakage.passes([net(0, 0.0), net(15, value, apart)]) is expected
    assert leakage.passes([net(15, value, apart), net(0, 0.0)]) is expected


def test_nothing_to_judge_fails():
    with pytest.raises(leakage.LeakageError):
        leakage.passes([])
    with pytest.raises(leakage.LeakageError, match="undecided"):
        _ = leakage.Net(0, 0.0, 0.0, 0.0).mismatch


def floor(zero: float) -> leakage.Floor:
    return leakage.Floor({-0.2: zero / 3, 0.0: zero}, {-0.2: zero, 0.0: zero}, zero)


@pytest.mark.parametrize("side_b, vgs, below", [(1.6e-12, 0.1, False), (0.05e-12, -0.02, True)])
def test_gate_below_its_source(side_b, vgs, below):
    point = leakage.PathPoint(15, 2.1e-9, side_b, vgs, 0, 0, 0.5, 0.5)
    assert leakage.gate_below(point, floor(0.065e-12)) is below


@pytest.mark.parametrize("side_b, vgs", [(1.6e-12, -0.01), (0.05e-12, 0.01)])
def test_gate_against_its_ratio_is_undecided(side_b, vgs):
    point = leakage.PathPoint(15, 2.1e-9, side_b, vgs, 0, 0, 0.5, 0.5)
    with pytest.raises(leakage.LeakageError, match="undecided"):
        leakage.gate_below(point, floor(0.065e-12))


def test_code15_point_needs_exactly_one():
    point = leakage.PathPoint(15, 2.1e-9, 1.6e-12, 0.1, 0, 0, 0.5, 0.5)
    assert leakage.code15([point], 2.1e-9) is point
    with pytest.raises(leakage.LeakageError):
        leakage.code15([point, point], 2.1e-9)
    with pytest.raises(leakage.LeakageError):
        leakage.code15([point], 1.6e-9)


# ONE RUN ON THE KIT

def test_junction_bench_agrees_with_the_card_at_ff_hot(tmp_path):
    kit = leakage.Kit()
    items = [leakage.Element("mirror_out", "nfet_01v8_lvt", 0.42, 20.0, False, 0.5),
             leakage.Element("unit", "pfet_01v8_lvt", 1.0, 8.0, True, 1.42)]
    found = leakage.run_junctions("ff_hot", items, kit, tmp_path)
    assert found["mirror_out"].terminal == pytest.approx(-0.2905 * PICO, rel=2e-3)
    assert found["unit"].model == pytest.approx((0.14 * 0.0071987 + 0.28 * 0.048494) * PICO, rel=5e-3)
