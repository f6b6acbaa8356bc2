import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import side_trim as study  # noqa: E402

from iguana_ladder.benches import side_trim as bench  # noqa: E402
from iguana_ladder.blocks.ota import OtaCell  # noqa: E402
from iguana_ladder.blocks.trim import TrimCell  # noqa: E402

FULL = TrimCell().full_scale


# OFFSET AND WORD

def test_offset_by_hand():
    # 0.5 pA left at out over 2.5 pA/V is 200 mV, out above inp
    assert bench.offset_mv(0.5, 2.5) == pytest.approx(200.0)
    assert bench.offset_mv(-0.0625, 2.5) == pytest.approx(-25.0)


@pytest.mark.parametrize("net, gm_eff", [(0.5, 0.0), (0.5, -2.5), (math.nan, 2.5), (0.5, math.inf)])
def test_an_offset_without_a_slope_fails(net, gm_eff):
    with pytest.raises(bench.TrimError):
        bench.offset_mv(net, gm_eff)


@pytest.mark.parametrize("offset, step, word", [(31.3, 6.25, -5), (-31.3, 6.25, 5), (3.0, 6.25, 0),
                                                (3.2, 6.25, -1), (1000.0, 6.25, -FULL), (-1000.0, 6.25, FULL)])
def test_predicted_word_by_hand(offset, step, word):
    assert study.predict_word(offset, step, FULL) == word


@pytest.mark.parametrize("offset, step", [(31.3, 0.0), (math.nan, 6.25), (31.3, -6.25)])
def test_a_word_from_a_garbled_figure_fails(offset, step):
    with pytest.raises(study.StudyError):
        study.predict_word(offset, step, FULL)


def test_word_of_least_offset_with_both_neighbours():
    offsets = {0: 31.3, -4: 6.3, -5: 0.05, -6: -6.2}
    assert study.choose_word(offsets, FULL) == -5
    assert study.choose_word(dict(reversed(offsets.items())), FULL) == -5


def test_a_neighbour_left_unmeasured_fails():
    offsets = {0: 31.3, -4: 6.3, -5: 0.05}
    assert study.unchecked(offsets, FULL) == [-6]
    with pytest.raises(study.StudyError, match="-6"):
        study.choose_word(offsets, FULL)


def test_the_search_stops_at_full_scale():
    offsets = {0: 500.0, -FULL + 1: 12.0, -FULL: 6.0}
    assert study.unchecked(offsets, FULL) == []
    assert study.choose_word(offsets, FULL) == -FULL


def test_a_tie_takes_the_smaller_word():
    assert study.least({2: -3.0, 3: 3.0, 1: -9.0}) == 2
    assert study.least({3: 3.0, 2: -3.0, 1: -9.0}) == 2


def test_no_offsets_can_not_choose():
    with pytest.raises(study.StudyError):
        study.least({})
    with pytest.raises(study.StudyError):
        study.least({0: math.nan})


# WORST OF SAMPLES

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert study.worst({1: 3.0, 2: -4.0}) == (2, -4.0)
    assert study.worst({2: -4.0, 1: 3.0}) == (2, -4.0)
    assert study.worst({1: 4.1, 2: -4.0}) == (1, 4.1)
    assert study.worst({2: -4.0, 1: 4.1}) == (1, 4.1)


@pytest.mark.parametrize("value, met", [(25.0, True), (-25.0, True), (25.01, False), (-25.01, False)])
def test_limit_just_past_25_mv(value, met):
    assert study.meets(value) is met


def test_an_undecided_figure_fails():
    with pytest.raises(study.StudyError):
        study.meets(math.nan)


def sample(seed: int, residual: float, temp: float = 85, code: int = 15) -> study.Sample:
    residuals = {(c, t): 1.0 for c in study.CODES for t in study.TEMPERATURES}
    residuals[(code, temp)] = residual
    return study.Sample(seed, {c: 50.0 for c in study.CODES}, {c: -8 for c in study.CODES}, residuals,
                        {c: 31.3 for c in study.CODES}, {})


def test_worst_sample_in_either_order():
    first = {1: sample(1, 24.0), 2: sample(2, -25.2)}
    second = {2: sample(2, -25.2), 1: sample(1, 24.0)}
    for samples in (first, second):
        seed, value = study.worst_by_case(samples)[(15, 85)]
        assert (seed, value) == (2, -25.2)
        assert not study.meets(value)
    assert study.worst_by_case(first)[(0, 0)] == (1, 1.0)


def test_a_missing_sample_fails():
    with pytest.raises(study.StudyError, match="3"):
        study.check_samples({1: sample(1, 1.0), 2: sample(2, 1.0)}, (1, 2, 3))


def test_a_garbled_sample_fails():
    with pytest.raises(study.StudyError, match="sample 2"):
        study.check_samples({1: sample(1, 1.0), 2: sample(2, math.nan)}, (1, 2))
    short = sample(2, 1.0)
    del short.residual[(0, 0)]
    with pytest.raises(study.StudyError, match="sample 2"):
        study.check_samples({1: sample(1, 1.0), 2: short}, (1, 2))


# LOG

def fake_log(words: int, codes: int, drop: str = "") -> str:
    lines = []
    for k in range(words):
        lines += [f"side_a_pa = {33 + k}", "mirror_pa = 33", "ota_a_pa = 2118", "ota_b_pa = 2118", f"trim_pa = {31.25 * k}"]
    for k in range(codes):
        lines += ["gm_eff_pa = 75.8", "gm_na = 4.86"]
    return "\n".join(line for line in lines if not line.startswith(drop) or not drop)


def test_a_log_gives_offsets_by_hand():
    run = bench.Bench(words=((0, 0), (15, 0), (0, 2)))
    result = bench.read_result(fake_log(3, 2), run)
    point = result.point(0, 2)
    assert point.net == pytest.approx(2.0)
    assert bench.offset_mv(point.net, result.slopes[0].gm_eff) == pytest.approx(1000 * 2 / 75.8)


@pytest.mark.parametrize("log", [fake_log(2, 2), fake_log(3, 1), fake_log(3, 2, "trim_pa"),
                                 fake_log(3, 2) + "\ngm_na = x", fake_log(3, 2).replace("mirror_pa = 33", "mirror_pa = -33", 1)])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(bench.TrimError):
        bench.read_result(log, bench.Bench(words=((0, 0), (15, 0), (0, 2))))


def test_dac_scale_by_hand():
    currents = {word: 31.25 * word for word in range(-3, 4)}
    currents[1] = 33.0
    scale = bench.dac_scale(currents)
    # a line through -3..3 moves by 1.75 * 1 / 28; the step after the raised word is 62.5 - 33
    assert scale.step == pytest.approx(31.25 + 1.75 * 1 / 28, rel=1e-6)
    assert scale.worst_step == pytest.approx(29.5)
    assert (scale.low, scale.high) == (-93.75, 93.75)


# DECK

def test_deck_holds_the_ota_without_quiescent_sources_and_no_side_inputs():
    text = bench.deck(bench.Bench(seed=3))
    names = [line.split()[0] for line in text.splitlines() if line.split()]
    assert not {"GA", "GB", "VINPUT"} & set(names)
    assert names.count("EGATE") == 1 and names.count("EREPLICA") == 1
    assert not any(name.startswith(("XQA", "XQB")) for name in names)
    assert ".option seed=3" in text
    assert all(line.endswith(" mult=1e12") for line in text.splitlines() if line.startswith("XTAILCOPY"))


def test_quiescent_units_may_be_none_but_not_fewer():
    assert "XQA" not in OtaCell(quiescent_units=0).spice()
    assert "XQA0" in OtaCell().spice()
    with pytest.raises(ValueError):
        OtaCell(quiescent_units=-1)


def test_trim_step_against_the_simulated_trim(tmp_path):
    # one step is I_ms / 16 = 31.25 pA, and a positive word sources into out
    cell = TrimCell()
    assert cell.step(bench.IMS) == pytest.approx(31.25e-12)
    scale = bench.dac_scale(bench.run_dac(cell, 27, tmp_path))
    assert scale.step == pytest.approx(31.25, rel=0.02)
    assert scale.high > 0 > scale.low
    assert abs(scale.zero) < 1.0


# TEMPERATURE

def test_reference_by_hand():
    assert study.reference(1.13, 0.0) == pytest.approx(0.5e-9)
    assert study.reference(1.13, 1.0) == pytest.approx(0.565e-9)
    assert study.reference(1.13, 0.5) == pytest.approx(0.5325e-9)
    with pytest.raises(study.StudyError):
        study.reference(1.13, 1.5)


def test_drift_by_hand():
    # +5 mV on an untrimmed 50 mV and -2 mV on -20 mV are both a tenth
    first, second = sample(1, 1.0 + 5.0, temp=85, code=15), sample(2, 1.0 + 2.0, temp=85, code=15)
    first.untrimmed.update({0: 0.0, 15: 50.0})
    second.untrimmed.update({0: 0.0, 15: -20.0})
    second.residual[(15, 85)] = 1.0 - 2.0
    assert study.drift({1: first, 2: second}, 85) == pytest.approx(0.1)
    assert study.drift({1: first, 2: second}, 0) == pytest.approx(0.0)
