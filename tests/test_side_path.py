from pathlib import Path

import pytest

from iguana_ladder import spice
from iguana_ladder.benches import side_path
from iguana_ladder.benches.division import division_deck
from iguana_ladder.benches.side_path import NO_MISMATCH, PathError, Point, Run
from iguana_ladder.blocks.splitter import SplitterCell


def device_lines(netlist: str) -> list[str]:
    return [line for line in netlist.splitlines() if line[:1] in "xX" and "sky130_fd_pr__" in line]


def log(values: list[tuple[float, float, float]]) -> str:
    lines = ["Circuit: side path", "Note: no figures above"]
    for a, b, m in values:
        lines += [f"side_a_pa = {a}", f"side_b_pa = {b}", f"mirror_pa = {m}"]
    return "\n".join(lines) + "\n"


# GROUPS

@pytest.mark.parametrize("subckt, instance, group", [
    ("splitter_side", "XS1O0", "section1_output"),
    ("splitter_side", "XS1D62", "section1_discard"),
    ("splitter_side", "XS2G1U3", "section2"),
    ("splitter_side", "XS3F0", "section3"),
    ("splitter_side", "XSW3D2", "switches"),
    ("splitter_side", "XCG3A", "servo"),
    ("splitter_servo", "XPAIRP", "servo"),
    ("splitter_hold", "XSINKC", "discard"),
    ("splitter_side", "XBLEED2", "discard"),
    ("side_mirror", "XMOUT1", "mirror"),
    ("splitter", "XBIAS", "rest"),
    ("splitter_nor2", "XPA", "rest"),
])
def test_every_device_falls_in_its_group(subckt, instance, group):
    assert side_path.group_of(subckt, instance) == group


def test_only_the_chosen_group_keeps_its_mismatch():
    netlist = SplitterCell().spice() + side_path.mirror_spice() + "\n"
    kept = side_path.with_mismatch(netlist, {"mirror"})
    devices = device_lines(kept)
    assert len(devices) == len(device_lines(netlist))
    plain = [line for line in devices if not line.endswith(NO_MISMATCH)]
    assert len(plain) == 2 * side_path.MIRROR_SERIES
    assert all("XMIN" in line or "XMOUT" in line for line in plain)


def test_no_group_switches_every_device_off_and_all_groups_none():
    netlist = SplitterCell().spice() + side_path.mirror_spice() + "\n"
    assert all(line.endswith(NO_MISMATCH) for line in device_lines(side_path.with_mismatch(netlist, set())))
    assert side_path.with_mismatch(netlist, set(side_path.GROUPS)) .count(NO_MISMATCH) == 0
    assert side_path.with_mismatch(netlist, None) == netlist


def test_subcircuit_calls_and_other_lines_are_left_alone():
    netlist = SplitterCell().spice()
    switched = side_path.with_mismatch(netlist, set())
    assert "XSERVO1 r1 s g1 vdd vss nbias splitter_servo\n" in switched
    assert [line for line in switched.splitlines() if not line.endswith(NO_MISMATCH)] == \
        [line for line in netlist.splitlines() if line not in device_lines(netlist)]


def test_an_unknown_group_fails():
    with pytest.raises(PathError, match="nokit"):
        side_path.with_mismatch(SplitterCell().spice(), {"nokit"})


# DECK

def test_mismatch_and_seed_only_in_a_sample():
    nominal, sample = side_path.deck(Run()), side_path.deck(Run(seed=7))
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed" not in nominal
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7\n" in sample
    assert NO_MISMATCH not in sample
    assert NO_MISMATCH in side_path.deck(Run(seed=7, groups=frozenset({"mirror"})))


def test_deck_sweeps_both_codes_and_currents():
    deck = side_path.deck(Run(currents=(1.6e-9, 4.5e-9)))
    assert "dc VINPUT 1.6 4.5 2.9 VWORD 0 15 15" in deck
    assert deck.count("echo side_a_pa") == 4 and deck.count("echo mirror_pa") == 4


@pytest.mark.parametrize("currents", [(5e-9, 2.1e-9), (2.1e-9, 2.1e-9), (0.0, 5e-9)])
def test_currents_that_do_not_rise_fail(currents):
    with pytest.raises(PathError):
        side_path.deck(Run(currents=currents))


def test_temperature_defaults_to_the_corner():
    assert Run(corner=spice.CORNERS[2]).celsius == 85
    assert Run(corner=spice.CORNERS[2], temp=100).celsius == 100
    assert ".temp 100\n" in side_path.deck(Run(corner=spice.CORNERS[2], temp=100))


# FIGURES

def test_figures_by_hand():
    # 1 pA left at out from a mean of 100.5 pA, at 5 nA and 5 nA/V: 2 x 1 / 201 x 1 V
    larger_a = Point(0, 5e-9, side_a=101.0, side_b=100.0, mirror=100.0)
    assert larger_a.split_error == pytest.approx(0.01)
    assert larger_a.mirror_error == pytest.approx(0.0)
    assert larger_a.offset_mv() == pytest.approx(9.950249, rel=1e-6)
    assert Point(0, 2.1e-9, 101.0, 100.0, 100.0).offset_mv() == pytest.approx(4.179104, rel=1e-6)

    # the mirror sinking more pulls out down by the same amount
    larger_mirror = Point(15, 5e-9, side_a=100.0, side_b=100.0, mirror=101.0)
    assert larger_mirror.mirror_error == pytest.approx(0.01)
    assert larger_mirror.offset_mv() == pytest.approx(-9.950249, rel=1e-6)


def test_offset_is_the_input_that_nulls_out():
    """Each side's output follows its input by its own ratio, so the OTA's differential current
    v Gm / 2 on each side must cancel the current left at out."""
    d_a, d_b, current, gm = 64 * 0.8, 64.0, 5e-9, 5e-9
    point = Point(0, current, current / d_a * 1e12, current / d_b * 1e12, current / d_b * 1e12)
    v = -point.offset_mv() / 1000
    left = (current + gm * v / 2) / d_a - (current - gm * v / 2) / d_b
    assert left == pytest.approx(0.0, abs=1e-25)


def test_a_point_just_past_25_mv():
    # 25 mV at 5 nA is a path error of 2.5316%
    assert Point(0, 5e-9, 102.54, 100.0, 100.0).offset_mv() > 25
    assert Point(0, 5e-9, 102.52, 100.0, 100.0).offset_mv() < 25


def test_points_are_read_code_major():
    found = side_path.points(log([(1, 2, 3), (4, 5, 6), (7, 8, 9), (10, 11, 12)]))
    assert [(point.code, point.current) for point in found] == [(0, 2.1e-9), (0, 5e-9), (15, 2.1e-9), (15, 5e-9)]
    assert (found[2].side_a, found[2].side_b, found[2].mirror) == (7, 8, 9)


@pytest.mark.parametrize("text", [
    log([(1, 2, 3)] * 3),
    log([(1, 2, 3)] * 5),
    log([(1, 2, 3)] * 3) + "side_a_pa = 1\nside_b_pa = 2\n",
    log([(1, 2, 3)] * 3 + [(1, 0, 3)]),
    log([(1, 2, 3)] * 3 + [(-1, 2, 3)]),
    log([(1, 2, 3)] * 4).replace("side_b_pa = 2", "side_b_pa = nan", 1),
    log([(1, 2, 3)] * 4).replace("mirror_pa = 3", "mirror_pa = ", 1),
    "",
])
def test_a_short_garbled_or_empty_log_fails(text):
    with pytest.raises(PathError):
        side_path.points(text)


# SECOND SIMULATION

def test_side_a_over_side_b_agrees_with_the_division_bench(tmp_path: Path):
    """Sample 22 through both benches: the splitter's draws come first in both decks."""
    corner = spice.CORNERS[0]
    title, body = division_deck().split("\n", 1)
    deck = "\n".join([title, spice.kit_corner(corner.process, corner.passives, mismatch=True), ".option seed=22",
                      f".temp {corner.temp}", f".param vdd={corner.vdd}", SplitterCell().spice(), body])
    division = spice.run(deck, tmp_path / "division")["side_offset_mv"]
    found = side_path.run_points(Run(seed=22), tmp_path / "side_path")
    at_five = {point.code: point for point in found if point.current == 5e-9}
    for code in (0, 15):
        assert 1000 * abs(at_five[code].split_error) == pytest.approx(division[code], abs=1.0)
    assert division[0] > 200  # a large side error, so a lost draw would show
