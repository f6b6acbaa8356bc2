import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import splitter  # noqa: E402
import splitter_headroom  # noqa: E402

from iguana_ladder import spice  # noqa: E402


def results_with(outputs: dict[str, float], code: int = 0) -> dict:
    return {(label, code): {"iout": value} for label, value in outputs.items()}


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert splitter.worst({0: 0.5, 1: -0.7}) == (-0.7, 1)
    assert splitter.worst({1: -0.7, 0: 0.5}) == (-0.7, 1)
    assert splitter.worst({0: 0.71, 1: -0.7}) == (0.71, 0)


def test_incremental_error_and_leakage_by_hand():
    # code 0 divides by 64: 1 nA more input must give 15.625 pA more output
    ideal = {"t27i45": 4.5e-9 / 64, "t27i55": 5.5e-9 / 64, "t27": 5e-9 / 64}
    assert splitter.incremental_error(results_with(ideal), "t27", 0) == pytest.approx(0.0, abs=1e-9)
    assert splitter.leakage(results_with(ideal), "t27", 0) == pytest.approx(0.0, abs=1e-21)

    # a constant 2 pA on every output leaves the slope and shows as leakage
    leaky = {label: value + 2e-12 for label, value in ideal.items()}
    assert splitter.incremental_error(results_with(leaky), "t27", 0) == pytest.approx(0.0, abs=1e-6)
    assert splitter.leakage(results_with(leaky), "t27", 0) == pytest.approx(2e-12, rel=1e-6)

    # a slope 1% steep reads as a division 1% low
    steep = {"t27i45": 1.01 * 4.5e-9 / 64, "t27i55": 1.01 * 5.5e-9 / 64, "t27": 1.01 * 5e-9 / 64}
    assert splitter.incremental_error(results_with(steep), "t27", 0) == pytest.approx(100 * (1 / 1.01 - 1))


def test_thermal_voltage_by_hand():
    assert splitter.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert 4 * splitter.thermal_voltage(0) == pytest.approx(0.0941, abs=1e-4)


def test_replica_currents_follow_the_sections():
    first, second, third = splitter.replica_currents(5e-9)
    assert first == pytest.approx(5e-9 / 64)
    assert second == pytest.approx(5e-9 / 64 / 125)
    # the third replica sits between the largest and smallest input of its section
    assert 5e-9 / 64 / 1.953125 / 102 < third < 5e-9 / 64 / 102


FIGURES = {"iout": 7.8e-11, "supply": 0.0, "vsd1": 0.12, "vsd2": 0.12, "vsd3": 0.12}


def fake_log(supply: float) -> str:
    lines = []
    for code in splitter.CODES:
        for name, value in {**FIGURES, "supply": supply}.items():
            lines.append(f"{name}_t27_{code} = {value}")
    return "\n".join(lines)


@pytest.mark.parametrize("supply, fails", [(0.099, False), (0.101, True), (-0.101, True)])
def test_a_solution_that_loses_the_input_fails(monkeypatch, tmp_path, supply, fails):
    monkeypatch.setattr(splitter.spice, "run", lambda deck, folder, name: spice.figures(fake_log(supply)))
    args = (splitter.CORNERS[0], splitter.Design(), [splitter.Condition("t27", 27)], tmp_path)
    if fails:
        with pytest.raises(spice.SpiceError, match="false convergence|more than the input"):
            splitter.run(*args)
    else:
        assert splitter.run(*args)[("t27", 0)]["vsd1"] == 0.12


def test_a_missing_figure_fails(monkeypatch, tmp_path):
    log = "\n".join(line for line in fake_log(0.0).splitlines() if not line.startswith("vsd2_t27_7 "))
    monkeypatch.setattr(splitter.spice, "run", lambda deck, folder, name: spice.figures(log))
    with pytest.raises(spice.SpiceError, match="vsd2_t27_7"):
        splitter.run(splitter.CORNERS[0], splitter.Design(), [splitter.Condition("t27", 27)], tmp_path)


# HEADROOM

NAMES = ("ia", "ib", "fa", "fb", "hold", "supply", "feed", "as1", "an1", "an2", "bs1", "bn1", "bn2",
         "ag1", "ag2", "ag3", "bg1", "bg2", "bg3", "pass", "gate", "cascode", "mirror", "mirror_in",
         "avsd1", "avsd2", "avsd3", "bvsd1", "bvsd2", "bvsd3")


@pytest.mark.parametrize("supply, fails", [(2.99e-8, False), (3.01e-8, True)])
def test_headroom_refuses_a_false_solution(monkeypatch, tmp_path, supply, fails):
    log = "\n".join(f"{name}_{code} = {supply if name == 'supply' else 1e-11}"
                    for code in splitter_headroom.CODES for name in NAMES)
    monkeypatch.setattr(splitter_headroom.spice, "run", lambda deck, folder, name: spice.figures(log))
    args = (splitter_headroom.CORNERS[0], splitter_headroom.Design(), tmp_path)
    if fails:
        with pytest.raises(spice.SpiceError, match="false convergence"):
            splitter_headroom.run(*args)
    else:
        assert splitter_headroom.run(*args)[15]["supply"] == supply
