import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import side_chop as study  # noqa: E402

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches import side_chop as chop  # noqa: E402
from iguana_ladder.benches.side_path import Run, run_points  # noqa: E402
from iguana_ladder.sizing.division import read_table  # noqa: E402

PERIOD = 0.05
JUMP = 1e-9  # s, the width of a step in a synthetic waveform


def square(first: float, second: float, periods: int = 3, period: float = PERIOD, points: int = 50) -> chop.Wave:
    """first in the first half of every period and second in the other, with steps of JUMP."""
    times, values = [], []
    half = period / 2
    for k in range(periods):
        for phase, level in ((0, first), (1, second)):
            start = k * period + phase * half
            for n in range(points + 1):
                times.append(start + JUMP + n * (half - 2 * JUMP) / points)
                values.append(level)
    times = [0.0] + times + [periods * period]
    values = [first] + values + [second]
    return chop.Wave(tuple(times), tuple(values))


def with_spike(wave: chop.Wave, start: float, width: float, height: float) -> chop.Wave:
    """A rectangular pulse added from start for width, with steps of JUMP at both ends."""
    times = [t for t in wave.times if not start - JUMP <= t <= start + width + JUMP]
    corners = [start - JUMP, start, start + width, start + width + JUMP]
    times = sorted(times + corners)
    values = [wave.at(t) + (height if start <= t <= start + width else 0.0) for t in times]
    return chop.Wave(tuple(times), tuple(values))


# AVERAGING

def test_period_and_phase_averages_of_a_square_wave_by_hand():
    wave = square(3e-12, -1e-12)
    for average in chop.period_averages(wave, PERIOD, 1, 2):
        assert average == pytest.approx(1e-12, rel=1e-6)
    first, second = chop.phase_averages(wave, PERIOD, 1, 2)
    assert first == pytest.approx(3e-12, rel=1e-6)
    assert second == pytest.approx(-1e-12, rel=1e-6)


def test_an_average_is_over_whole_periods_only():
    # a ramp over the first period only must not leak into the averaged periods
    wave = square(1e-12, 1e-12)
    times = wave.times
    values = tuple(v + (5e-12 * (1 - t / PERIOD) if t < PERIOD else 0.0) for t, v in zip(times, wave.values))
    ramped = chop.Wave(times, values)
    assert chop.chopped_average(ramped, PERIOD, 1e-15) == pytest.approx(1e-12, rel=1e-6)


@pytest.mark.parametrize("moved, fails", [(0.99, False), (1.01, True)])
def test_an_unsettled_waveform_fails_just_past_the_tolerance(moved, fails):
    tolerance = 1e-15
    # the last period sits higher by moved times the tolerance
    wave = square(2e-12, 2e-12)
    values = tuple(v + (moved * tolerance if t > 2 * PERIOD else 0.0) for t, v in zip(wave.times, wave.values))
    shifted = chop.Wave(wave.times, values)
    if fails:
        with pytest.raises(chop.ChopError, match="not settled"):
            chop.chopped_average(shifted, PERIOD, tolerance)
    else:
        assert chop.chopped_average(shifted, PERIOD, tolerance) == pytest.approx(2e-12, rel=1e-3)


def shifted(wave: chop.Wave, periods: set[int], by: float) -> chop.Wave:
    return chop.Wave(wave.times, tuple(v + (by if int(t / PERIOD) in periods else 0.0)
                                       for t, v in zip(wave.times, wave.values)))


@pytest.mark.parametrize("moved, fails", [(0.99, False), (1.01, True)])
def test_chopped_signal_ignores_a_shift_common_to_both_runs(moved, fails):
    tolerance = 1e-15
    # the second averaged period of both runs is 20 tolerances low, and the signal run's moves by moved more
    zero = shifted(square(0.0, 0.0), {2}, -20 * tolerance)
    signal = shifted(square(7.8e-12, 7.8e-12), {2}, -20 * tolerance + moved * tolerance)
    if fails:
        with pytest.raises(chop.ChopError, match="not settled"):
            chop.chopped_signal(zero, signal, PERIOD, tolerance)
    else:
        assert chop.chopped_signal(zero, signal, PERIOD, tolerance) == pytest.approx(7.8e-12, rel=1e-3)
        with pytest.raises(chop.ChopError, match="not settled"):
            chop.chopped_average(signal, PERIOD, tolerance)


def test_an_interval_outside_the_waveform_fails():
    with pytest.raises(chop.ChopError, match="outside"):
        square(1e-12, 1e-12, periods=2).average(PERIOD, 3 * PERIOD)


# GAIN AND OFFSET

def test_gain_error_by_hand():
    # 1% of the signal lost, on an offset of 0.1 pA that the difference removes
    assert chop.gain_error((0.1e-12, 0.1e-12 + 0.99 * 7.8e-12), (0.0, 7.8e-12)) == pytest.approx(-1.0)
    assert chop.gain_error((0.0, 7.9e-12), (0.0, 7.8e-12)) == pytest.approx(100 * (7.9 / 7.8 - 1))


@pytest.mark.parametrize("error, passes", [(0.499, True), (0.501, False), (-0.499, True), (-0.501, False)])
def test_gain_limit_just_past_half_a_percent(error, passes):
    assert chop.gain_passes(error) is passes


def test_gain_error_without_a_signal_fails():
    with pytest.raises(chop.ChopError):
        chop.gain_error((0.0, 1e-12), (2e-12, 2e-12))
    with pytest.raises(chop.ChopError):
        chop.gain_error((0.0, math.nan), (0.0, 1e-12))
    with pytest.raises(chop.ChopError):
        chop.gain_passes(math.nan)


@pytest.mark.parametrize("errors, expected", [({"a": 0.3, "b": -0.4}, (-0.4, "b")), ({"b": -0.4, "a": 0.3}, (-0.4, "b")),
                                              ({"a": 0.41, "b": -0.4}, (0.41, "a")), ({"b": -0.4, "a": 0.41}, (0.41, "a"))])
def test_worst_gain_takes_the_largest_magnitude_in_either_order(errors, expected):
    assert chop.worst_gain(errors) == expected


def test_worst_gain_of_nothing_fails():
    with pytest.raises(chop.ChopError):
        chop.worst_gain({})


def test_offset_by_hand():
    # 1 pA left at code 0 (D = 64) is 64 pA at the input, 12.8 mV on 5 nA/V
    assert chop.offset_mv(1e-12, 0) == pytest.approx(12.8)
    assert chop.offset_mv(-1e-12, 0) == pytest.approx(-12.8)
    assert chop.offset_mv(0.1e-12, 15) == pytest.approx(0.1e-12 * float(read_table()[15]) / 5e-9 * 1000)


# CHARGE AND RIPPLE

@pytest.mark.parametrize("height", [2e-9, -3e-9])
def test_edge_charge_of_a_known_spike_by_hand(height):
    wave = with_spike(square(1e-12, 1e-12), 1.5 * PERIOD + 1e-6, 2e-6, height)
    charge = chop.edge_charge(wave, 1.5 * PERIOD, 1e-12)
    assert charge == pytest.approx(height * 2e-6, rel=1e-3)


def test_edge_charge_takes_off_the_average_not_the_level():
    # a level of 3 pA with an average of 1 pA leaves 2 pA over the window
    wave = square(3e-12, 3e-12)
    assert chop.edge_charge(wave, 1.5 * PERIOD, 1e-12) == pytest.approx(2e-12 * chop.WINDOW, rel=1e-6)


def test_ripple_by_hand_and_from_the_waveform():
    # +1 pA and -1 pA for 25 ms each on 17 pF swing 1 pA x 25 ms / 17 pF = 1.47 mV
    assert chop.ripple(1e-12, -1e-12, PERIOD) == pytest.approx(1e-12 * 0.025 / 17e-12)
    assert chop.ripple(-1e-12, 1e-12, PERIOD) == pytest.approx(1e-12 * 0.025 / 17e-12)
    swing = chop.swing(square(1e-12, -1e-12), PERIOD, 1, 2)
    assert swing == pytest.approx(chop.ripple(1e-12, -1e-12, PERIOD), rel=1e-3)
    # an offset common to both phases makes no ripple
    assert chop.swing(square(6e-12, 4e-12), PERIOD, 1, 2) == pytest.approx(chop.ripple(6e-12, 4e-12, PERIOD), rel=1e-3)


def test_settling_is_50_ms_and_at_least_one_period():
    assert chop.Case(frequency=20.0).settle_periods == 1
    assert chop.Case(frequency=200.0).settle_periods == 10
    assert chop.Case(frequency=5.0).settle_periods == 1
    assert chop.Case(frequency=200.0).stop == pytest.approx(0.06)


def test_edges_are_the_swaps_of_the_averaged_periods():
    case = chop.Case(frequency=20.0)
    starts = chop.edge_starts(case)
    assert [phase for phase, _ in starts] == [2, 1, 2]
    assert [time for _, time in starts] == pytest.approx([0.075, 0.1, 0.125])


# WAVEFORM FILES

def write(path: Path, rows: list[str]) -> Path:
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_wrdata_file_is_read_by_columns(tmp_path):
    path = write(tmp_path / "chop.txt", [" 0 1e-12 0 -2e-12 0 3e-12", " 1e-3 1e-12 1e-3 -2e-12 1e-3 3e-12"])
    source, sink, mirror = chop.read_waves(path)
    assert source.values == (1e-12, 1e-12) and sink.values == (-2e-12, -2e-12) and mirror.times == (0.0, 1e-3)
    assert chop.out_wave(source, sink).values == pytest.approx((-1e-12, -1e-12))


@pytest.mark.parametrize("rows, message", [
    ([" 0 1e-12 0 -2e-12 0 3e-12", " 1e-3 1e-12 1e-3 -2e-12 1e-3 x"], "unparsed"),
    ([" 0 1e-12 0 -2e-12 0 3e-12", " 1e-3 1e-12 1e-3 -2e-12"], "columns"),
    ([" 0 1e-12 0 -2e-12 0 3e-12", " 1e-3 nan 1e-3 -2e-12 1e-3 3e-12"], "not finite"),
    ([" 1e-3 1e-12 1e-3 -2e-12 1e-3 3e-12", " 0 1e-12 0 -2e-12 0 3e-12"], "fall"),
    ([" 0 1e-12 0 -2e-12 0 3e-12"], "no waveform"),
    ([], "no waveform"),
])
def test_a_garbled_wrdata_file_fails(tmp_path, rows, message):
    with pytest.raises(chop.ChopError, match=message):
        chop.read_waves(write(tmp_path / "chop.txt", rows))


def test_a_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(chop.ChopError, match="does not exist"):
        chop.read_waves(tmp_path / "chop.txt")


def test_a_transient_that_stops_short_fails(tmp_path, monkeypatch):
    case = chop.Case()

    def short_run(deck, folder, name="run"):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder / "chop.txt", [" 0 1e-12 0 -1e-12 0 1e-12", " 0.1 1e-12 0.1 -1e-12 0.1 1e-12"])
        return {"tran_done": [1.0]}

    monkeypatch.setattr(chop.spice, "run", short_run)
    with pytest.raises(chop.ChopError, match="stopped"):
        chop.chopped_waves(case, tmp_path)


def test_a_transient_that_prints_no_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chop.spice, "run", lambda deck, folder, name="run": {})
    with pytest.raises(spice.SpiceError):
        chop.chopped_waves(chop.Case(), tmp_path)


# DECK

SWAPS = ("XSIP1", "XSIN1", "XSIP2", "XSIN2", "XSOA1", "XSOB1", "XSOA2", "XSOB2", "XSM1I", "XSM2O", "XSM1O", "XSM2I")


def test_phases_make_before_break():
    case = chop.Case(frequency=20.0)
    text = chop.deck(case, drops={node: 0.1 for node in chop.START_NODES})
    pulses = {line.split()[0]: line for line in text.splitlines() if "PULSE(" in line}
    assert set(pulses) == {"VON1", "VON2", "VOFF1", "VOFF2"}

    def timing(name):
        inside = pulses[name].split("PULSE(")[1].rstrip(")").split()
        return [float(value) for value in inside[2:]]

    delay1, rise1, fall1, width1, period1 = timing("VON1")
    delay2, rise2, _, width2, period2 = timing("VON2")
    assert period1 == period2 == pytest.approx(0.05)
    # phase 2 is fully on before phase 1 starts to fall, and phase 1 again before phase 2 falls
    assert delay2 + rise2 < delay1
    assert delay1 + fall1 + width1 < delay2 + rise2 + width2 - period2 + period1
    assert timing("VOFF1") == timing("VON1") and timing("VOFF2") == timing("VON2")


def test_deck_holds_every_switch_once_and_no_multiplier():
    text = chop.deck(chop.Case(seed=22), drops={node: 0.1 for node in chop.START_NODES})
    switches = [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0] in SWAPS]
    names = sorted(words[0] for words in switches)
    assert names == sorted(SWAPS)
    assert ".option seed=22" in text
    assert not any(" m=" in line.lower() for line in text.splitlines() if line.startswith(("X", "x")))


def test_each_phase_connects_every_node_once():
    text = chop.deck(chop.Case(), drops={node: 0.1 for node in chop.START_NODES})
    switches = [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0] in SWAPS]
    for gates in (("off1", "on1"), ("off2", "on2")):
        pairs = [{words[1], words[3]} for words in switches if words[2] in gates]
        nodes = [node for pair in pairs for node in pair]
        for node in ("ip", "in", "sa", "sb", "oa", "ob", "pa", "pm", "d1", "d2", "mi", "out"):
            assert nodes.count(node) == 1, (gates, node)
    straight = [{words[1], words[3]} for words in switches if words[2] in ("off1", "on1")]
    crossed = [{words[1], words[3]} for words in switches if words[2] in ("off2", "on2")]
    assert {"ip", "sa"} in straight and {"ip", "sb"} in crossed
    assert {"oa", "pa"} in straight and {"oa", "pm"} in crossed
    assert {"d1", "mi"} in straight and {"d1", "out"} in crossed


@pytest.mark.parametrize("case", [chop.Case(code=16), chop.Case(held=3), chop.Case(difference=-1e-9),
                                  chop.Case(difference=6e-9), chop.Case(frequency=0.0)])
def test_deck_refuses_a_case_it_cannot_bench(case):
    with pytest.raises((chop.ChopError, ZeroDivisionError)):
        chop.deck(case, drops={node: 0.1 for node in chop.START_NODES})


def test_deck_needs_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(spice.KitError):
        chop.deck(chop.Case(), drops={node: 0.1 for node in chop.START_NODES})


# STUDY

def fake_results(chopped: dict[float, float], static: dict[float, float], code: int = 0) -> dict:
    results = {}
    for difference in (0.0, study.SIGNAL):
        case = chop.Case(study.TT, code, 20.0, difference)
        level = chopped[difference]
        results[case] = {"out": square(level, level), "mirror_input": square(1e-12, 1e-12)}
        results[chop.held(case, 1)] = {"out": static[difference] * 1e12}
    return results


@pytest.mark.parametrize("lost, verdict", [(0.00499, "passes"), (0.00501, "fails")])
def test_study_gain_verdict_just_past_the_limit(lost, verdict):
    signal = study.SIGNAL / 64
    rows = study.gain_rows(fake_results({0.0: 0.0, study.SIGNAL: signal * (1 - lost)}, {0.0: 0.0, study.SIGNAL: signal}))
    assert len(rows) == 1 and rows[0]["error"] == pytest.approx(-100 * lost)
    assert ("passes" if rows[0]["passes"] else "fails") == verdict


def test_study_gain_without_its_held_run_is_a_failure():
    signal = study.SIGNAL / 64
    results = fake_results({0.0: 0.0, study.SIGNAL: signal}, {0.0: 0.0, study.SIGNAL: signal})
    del results[chop.held(chop.Case(study.TT, 0, 20.0, 0.0), 1)]
    rows = study.gain_rows(results)
    assert "failed" in rows[0]
    text = study.document(results, {case: 1.0 for case in results}, ["deciding"], [])
    assert "failed" in text and text.startswith(".. Generated by `make study-side-chop` from studies/side_chop.py")


def test_study_with_a_failed_run_says_so():
    signal = study.SIGNAL / 64
    results = fake_results({0.0: 0.0, study.SIGNAL: signal}, {0.0: 0.0, study.SIGNAL: signal})
    case = chop.Case(study.TT, 0, 20.0, study.SIGNAL)
    results[case] = "SpiceError: timestep too small"
    rows = study.gain_rows(results)
    assert "failed" in rows[0]


# SIMULATION

def test_held_phases_give_the_signal_by_hand(tmp_path):
    # dI / D at code 0 is 0.5 nA / 64 = 7.8125 pA into out in both phases, of one sign
    currents = {}
    for difference in (0.0, 0.5e-9):
        for phase in (1, 2):
            found = chop.static_currents(chop.Case(code=0, difference=difference, held=phase), tmp_path)
            currents[(difference, phase)] = found["out"]
    for phase in (1, 2):
        assert currents[(0.5e-9, phase)] - currents[(0.0, phase)] == pytest.approx(7.8125, rel=0.01)


def test_held_offset_agrees_with_the_side_path_bench(tmp_path):
    # The sample's draws reach the splitter and mirror in the same order in both benches, so phase 1
    # held must give the side-path bench's offset at 5 nA.
    found = chop.static_currents(chop.Case(code=0, seed=22, held=1), tmp_path / "chop")
    held = chop.offset_mv(found["out"] * 1e-12, 0)
    point = [p for p in run_points(Run(seed=22), tmp_path / "path") if p.code == 0 and p.current == 5e-9][0]
    # The side-path bench refers its path error to the mirror's current, so the currents are compared.
    assert held == pytest.approx(chop.offset_mv((point.side_a - point.mirror) * 1e-12, 0), rel=0.02)
    assert found["source"] / -found["sink"] - 1 == pytest.approx(point.path_error, rel=0.02)
    assert held > 100
