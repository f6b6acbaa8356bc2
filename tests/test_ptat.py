import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import splitter_ptat as study  # noqa: E402

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.blocks.ptat import Ptat  # noqa: E402
from iguana_ladder.tech import snap  # noqa: E402

IDEAL = re.compile(r"^[VIEFGHBRCL]", re.I)


# SUBCIRCUIT

def test_subcircuit_has_its_ports_and_only_kit_devices():
    lines = Ptat().spice().strip().splitlines()
    assert lines[0].split() == [".subckt", "splitter_ptat", "vdd", "vss", "nbias", "sink"]
    assert lines[-1].split() == [".ends", "splitter_ptat"]
    devices = set()
    for line in lines[1:-1]:
        assert not IDEAL.match(line), line
        assert line.startswith("X"), line
        assert not re.search(r"\bm\s*=", line, re.I), line
        model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
        devices.add(model)
        sizes = dict(re.findall(r"\b(W|L|w|l)=([\d.]+)", line))
        width, length = float(sizes.get("W", sizes.get("w"))), float(sizes.get("L", sizes.get("l")))
        assert snap(width) == width and snap(length) == length, line
        if "res_xhigh_po" in model:
            assert width == 0.35 and line.split()[3] == "vss", line
        else:
            assert width >= 0.42 and length >= 0.35, line
    assert devices == {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_xhigh_po"}


def test_sizes_off_the_rules_are_refused():
    with pytest.raises(ValueError):
        Ptat(unit=(0.4, 8.0))
    with pytest.raises(ValueError):
        Ptat(load=(4.0, 0.3))
    with pytest.raises(ValueError):
        Ptat(r0_length=100.832)


# EXPECTED CURRENT

def test_expected_current_by_hand():
    # 2 x 1.1 x 25.865 mV x ln 8 / 6 Mohm = 19.72 nA
    assert Ptat().current(1.1, 0.025865, 6e6) == pytest.approx(19.721e-9, rel=1e-3)
    assert Ptat(density=4, output=1).current(1.0, 0.025, 1e6) == pytest.approx(34.657e-9, rel=1e-3)


def test_drawn_resistance_by_hand():
    # 8 pieces of (100.83 - 0.0592) um at 2000 ohm/sq over 0.271 um
    assert Ptat().resistance() == pytest.approx(5.9497e6, rel=1e-3)


# SIMULATION

def test_core_current_follows_n_ut_ln_k_at_tt(tmp_path):
    ptat = Ptat()
    found = study.dc(ptat, study.CORNERS[0], 27, tmp_path)
    r0 = found[f"r0_{study.MIDDLE}"]
    assert found["core"] * r0 == pytest.approx(found["n"] * found["ut"] * math.log(ptat.density), rel=0.03)
    assert found[f"isink_{study.MIDDLE}"] == pytest.approx(ptat.current(found["n"], found["ut"], r0), rel=0.03)
    assert 1.0 < found["n"] < 1.3


# STUDY FUNCTIONS

def test_header_names_every_kit_file():
    for corner in study.CORNERS:
        lines = study.header(corner)
        assert lines[0] == ".param MC_MM_SWITCH=0"
        assert sum(line.startswith(".include") for line in lines) == 13
    assert study.header(study.CORNERS[0], mismatch=True)[0] == ".param MC_MM_SWITCH=1"


def test_header_fails_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError):
        study.header(study.CORNERS[0])


def test_header_fails_on_an_unknown_corner():
    with pytest.raises(spice.KitError, match="passives 'nominal'"):
        study.header(study.Corner("odd", "tt", 1.8, 27, "nominal"))
    with pytest.raises(spice.KitError, match="'nokit'"):
        study.header(study.Corner("odd", "nokit", 1.8, 27, "typical"))


def test_header_fails_on_a_missing_kit_file(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.KitError, match="parameters_fet_ss"):
        study.header(study.CORNERS[1])


@pytest.mark.parametrize("end, expected", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_settled_at_its_limit(end, expected):
    assert study.settled(end, 1.0) is expected


@pytest.mark.parametrize("end, reference", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_settled_refuses_garbled_values(end, reference):
    with pytest.raises(ValueError):
        study.settled(end, reference)


def test_spread_in_either_order():
    assert study.spread([1.0, 3.0]) == pytest.approx(50.0)
    assert study.spread([3.0, 1.0, 2.0]) == pytest.approx(50.0)
    assert study.spread([4.4, 5.5]) == pytest.approx(100 * 0.55 / 4.95)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [-1.0, 0.5]])
def test_spread_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        study.spread(values)


def test_output_change_in_either_order():
    assert study.output_change([0.98, 1.0, 1.01]) == pytest.approx(2.0)
    assert study.output_change([1.01, 1.0, 0.98]) == pytest.approx(2.0)
    assert study.output_change([1.0, 1.0, 1.0201]) == pytest.approx(2.01)


@pytest.mark.parametrize("currents", [[1.0, 1.0], [1.0, math.nan, 1.0], [1.0, 0.0, 1.0], [1.0, -1.0, 1.0]])
def test_output_change_refuses_garbled_values(currents):
    with pytest.raises(ValueError):
        study.output_change(currents)


def test_worst_in_either_order():
    assert study.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert study.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)


@pytest.mark.parametrize("rows", [{}, {"a": math.nan, "b": 1.0}, {"a": 1.0, "b": math.nan}])
def test_worst_refuses_garbled_values(rows):
    with pytest.raises(ValueError):
        study.worst(rows)


FIGURES = {"isink": 2e-8, "supply": 2.3e-8, "r0": 6e6}


def fake_log(**changes) -> str:
    values = {f"{name}_{k}": value for name, value in FIGURES.items() for k in range(len(study.BOTTOMS))}
    values |= {"drop": 0.06, "core": 1e-8, "slope_n1": 0.028, "slope_n2": 0.027, "switch": -1.0}
    values |= changes
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


@pytest.mark.parametrize("name, value, fails", [("supply_1", 0.99e-6, False), ("supply_1", 1.01e-6, True),
                                               ("supply_1", -1.01e-6, True), ("r0_0", 0.99e9, False),
                                               ("r0_0", 1.01e9, True), ("r0_0", -659.0, True)])
def test_a_false_solution_fails(monkeypatch, tmp_path, name, value, fails):
    monkeypatch.setattr(study.spice, "run", lambda deck, folder, _: spice.figures(fake_log(**{name: value})))
    if fails:
        with pytest.raises(spice.SpiceError, match="false solution"):
            study.dc(Ptat(), study.CORNERS[0], 27, tmp_path)
    else:
        assert study.dc(Ptat(), study.CORNERS[0], 27, tmp_path)[name] == value


@pytest.mark.parametrize("log", [fake_log(switch=None), fake_log() + "\nswitch = -0.9", fake_log(core="garbled")])
def test_a_missing_or_garbled_figure_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(study.spice, "run", lambda deck, folder, name: spice.figures(log))
    with pytest.raises(spice.SpiceError):
        study.dc(Ptat(), study.CORNERS[0], 27, tmp_path)
