import math
import re
import shutil

import pytest

from iguana_ladder import spice
from iguana_ladder.sizing.matching import (SIZES, MirrorSize, mirror_gm_over_id, mirror_ratios, relative_sigma,
                                           vth_card)

CARDS = "models_global.spice"


def cards_folder():
    return spice.kit_folder() / "continuous"


# CARDS

def test_cards_of_both_devices():
    assert vth_card("pfet_01v8_lvt") == pytest.approx(10.89e-3)
    assert vth_card("nfet_01v8_lvt") == pytest.approx(5.456e-3)


def test_ratio_sigma_by_hand():
    # 10.89 mV um x sqrt(1 / (2 x 4 um2) + 1 / (8 x 4 um2)) x 21.6 /V
    assert SIZES[0].ratio_sigma(21.6) == pytest.approx(0.092980, rel=1e-4)
    # swapping the sides changes nothing, a fourfold area halves it
    swapped = MirrorSize("", "pfet_01v8_lvt", 2.0, 2.0, 8, 2)
    assert swapped.ratio_sigma(21.6) == pytest.approx(SIZES[0].ratio_sigma(21.6))
    larger = MirrorSize("", "pfet_01v8_lvt", 4.0, 4.0, 2, 8)
    assert larger.ratio_sigma(21.6) == pytest.approx(SIZES[0].ratio_sigma(21.6) / 2)


def test_ratio_sigma_needs_a_positive_gm_over_id():
    with pytest.raises(ValueError, match="positive"):
        SIZES[0].ratio_sigma(0.0)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="not one of"):
        vth_card("nokit_pfet")


def test_missing_cards_fail(tmp_path):
    with pytest.raises(spice.KitError, match="does not exist"):
        vth_card("pfet_01v8_lvt", tmp_path)


@pytest.mark.parametrize("old, new", [
    (r"^\+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = .*\n", ""),
    (r"^(\+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = .*\n)", r"\1\1"),
    (r"(sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = )1\.089e-02", r"\g<1>1.089x-02"),
])
def test_garbled_cards_fail(tmp_path, old, new):
    text = (cards_folder() / CARDS).read_text()
    garbled = re.sub(old, new, text, count=1, flags=re.M)
    assert garbled != text
    (tmp_path / CARDS).write_text(garbled)
    with pytest.raises(spice.KitError):
        vth_card("pfet_01v8_lvt", tmp_path)


def test_clean_copy_of_the_cards_reads(tmp_path):
    shutil.copy(cards_folder() / CARDS, tmp_path)
    assert vth_card("pfet_01v8_lvt", tmp_path) == vth_card("pfet_01v8_lvt")


def test_relative_sigma():
    assert relative_sigma([0.9, 1.1]) == pytest.approx(math.sqrt(0.02))
    with pytest.raises(ValueError, match="two samples"):
        relative_sigma([1.0])


# SIMULATOR

def test_figures_are_read_and_garbage_fails():
    assert spice.figures("ratio0 = 1.25\nv(in) = 3\nratio0 = 2e-3\n") == {"ratio0": [1.25, 2e-3]}
    for line in ("gm_over_id = nan", "gm_over_id = 1.2.3", "gm_over_id ="):
        with pytest.raises(spice.SpiceError, match="unparsed"):
            spice.figures(line)


def test_one_figure_must_be_printed_once():
    assert spice.one({"a": [1.0]}, "A") == 1.0
    for found in ({}, {"a": [1.0, 2.0]}):
        with pytest.raises(spice.SpiceError, match="not once"):
            spice.one(found, "a")


def test_a_broken_deck_fails(tmp_path):
    deck = "* broken\nR1 a 0 1k\nX1 a 0 nokit_cell\n.control\nop\necho r = 1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


# EXTRACTED MIRROR

def test_extracted_mirror_matches_the_cards(tmp_path, extracted):
    netlist = extracted("prim_mirror")
    gm_over_id = mirror_gm_over_id(netlist, "prim_mirror", 5e-9, 1.8, True, "pfet_01v8_lvt", tmp_path / "op")
    assert 15 < gm_over_id < 30
    ratios = mirror_ratios(netlist, "prim_mirror", 4, 40, 1, 5e-9, 1.8, True, tmp_path / "mismatch")
    assert len(ratios) == 40
    assert sum(ratios) / len(ratios) == pytest.approx(1.0, abs=0.03)
    assert relative_sigma(ratios) / SIZES[0].ratio_sigma(gm_over_id) == pytest.approx(1.0, abs=0.3)
