import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import division_gmin  # noqa: E402
import division_timing  # noqa: E402
import ota_corners  # noqa: E402
import ota_junction  # noqa: E402
import ota_mismatch  # noqa: E402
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


# OTA INPUT JUNCTIONS

def junction_results(first: float, second: float) -> dict:
    found = {"supply_own": [8e-9], "supply_outputs": [9.6e-9]}
    for cm in ota_junction.COMMON_MODES:
        for diff in ota_junction.DIFFERENCES:
            found[ota_junction.key("vg", cm, diff, "")] = [0.2]
            for half, value in zip(ota_junction.HALVES, (first, second, -0.05, -0.05)):
                found[ota_junction.key("vsw", cm, diff, half)] = [value]
                found[ota_junction.key("ibs", cm, diff, half)] = [-1e-15]
    return found


@pytest.mark.parametrize("first, second", [(0.0999, 0.02), (0.02, 0.0999)])
def test_junction_table_takes_the_most_forward_half_in_either_order(first, second):
    text = ota_junction.table({"ff_hot": junction_results(first, second)})
    assert "largest forward bias is 99.9 mV, under the 100 mV limit" in text


def test_junction_table_just_past_the_limit():
    text = ota_junction.table({"ss_cold": junction_results(0.1001, 0.02)})
    assert "largest forward bias is 100.1 mV, over the 100 mV limit" in text


def test_junction_keys_are_names_ngspice_can_echo():
    assert ota_junction.key("vsw", 0.6, -0.2, "wa0") == "vsw_0d6_m0d2_wa0"
    assert ota_junction.key("vg", 1.0, 0.2, "") == "vg_1d0_p0d2"


def test_junction_table_says_so_when_every_junction_is_reverse_biased():
    text = ota_junction.table({"ff_hot": junction_results(-0.04, -0.05)})
    assert "no input junction is forward-biased, and the least reverse bias is 40.0 mV." in text


# OTA MISMATCH AND CORNERS

MISMATCH_LINE = ("ota tt mismatch: gm_na_per_v=4.7..4.9(sigma 0.04), "
                 "side_error_pct=-1.9702..1.7257(sigma 0.897)")


def fake_signoff(monkeypatch, stdout: str, code: int = 0):
    done = subprocess.CompletedProcess([], code, stdout=stdout, stderr="")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: done)


def test_mismatch_reads_the_side_error_line(monkeypatch, tmp_path):
    monkeypatch.setattr(ota_mismatch, "NETLIST", tmp_path / "ota.spice")
    fake_signoff(monkeypatch, "ota tt: side_error_pct=1e-05..2e-05\n" + MISMATCH_LINE + "\n")
    assert ota_mismatch.sample(ota_mismatch.OtaCell(), 40) == (-1.9702, 1.7257, 0.897)


@pytest.mark.parametrize("stdout, code", [("ota tt: side_error_pct=1e-05..2e-05\n", 0), (MISMATCH_LINE, 1),
                                          (MISMATCH_LINE + "\n" + MISMATCH_LINE, 0)])
def test_mismatch_without_one_good_line_fails(monkeypatch, tmp_path, stdout, code):
    monkeypatch.setattr(ota_mismatch, "NETLIST", tmp_path / "ota.spice")
    fake_signoff(monkeypatch, stdout, code)
    with pytest.raises(RuntimeError, match="no single mismatch line"):
        ota_mismatch.sample(ota_mismatch.OtaCell(), 40)


def test_gate_area_of_the_drawn_ota_by_hand():
    # tail and quiescent units 22 x 5 x 80, input halves 4 x 320, source, copy and bump units
    # 80 x 2 x 40, gate diodes 2 x 160, nfet units 16 x 128 and their cascodes 16 x 8, pfet
    # mirror units 16 x 5 x 100 and their cascodes 8 x 20, all in um2
    assert ota_mismatch.area(ota_mismatch.OtaCell()) == pytest.approx(27136)


def corner_run(tmp_path: Path, names: list[str]) -> Path:
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    for name in names:
        (runs / "tt" / name).write_text("v-sweep i(voa) i(vob)\n")
    return runs


def test_corner_sweeps_are_kept_in_common_mode_order(monkeypatch, tmp_path):
    monkeypatch.setattr(ota_corners, "RUNS", corner_run(tmp_path, ["ota_cm1.0.txt", "ota_cm0.6.txt", "ota_cm0.8.txt"]))
    fake_signoff(monkeypatch, "")
    kept = ota_corners.sweep("tt", None, tmp_path / "keep")
    assert [path.name for path in kept] == ["ota_cm0.6.txt", "ota_cm0.8.txt", "ota_cm1.0.txt"]


@pytest.mark.parametrize("names, code", [(["ota_cm0.6.txt", "ota_cm0.8.txt"], 0),
                                         (["ota_cm0.6.txt", "ota_cm0.8.txt", "ota_cm1.0.txt"], 1)])
def test_corner_run_that_falls_short_fails(monkeypatch, tmp_path, names, code):
    monkeypatch.setattr(ota_corners, "RUNS", corner_run(tmp_path, names))
    fake_signoff(monkeypatch, "", code)
    with pytest.raises(RuntimeError):
        ota_corners.sweep("tt", "temp=85", tmp_path / "keep")


def test_corner_run_that_misses_the_row_is_still_tabulated(monkeypatch, tmp_path):
    monkeypatch.setattr(ota_corners, "RUNS", corner_run(tmp_path, ["ota_cm0.6.txt", "ota_cm0.8.txt", "ota_cm1.0.txt"]))
    fake_signoff(monkeypatch, ota_corners.MISSED + ": 350.116 mVpp (at least 400) at tt temp=85.0\n", 1)
    assert len(ota_corners.sweep("tt", "temp=85", tmp_path / "keep")) == 3


# DIVISION GMIN AND TIMING

def gmin_results(base: dict[str, float], finer: dict[str, float]) -> dict:
    return {division_gmin.GMIN: (base, {}), division_gmin.FINER: (finer, {})}


@pytest.mark.parametrize("base, finer, expected", [
    ({"a": 1000.0, "b": 1000.0}, {"a": 1001.0, "b": 999.0}, {"a": 0.1, "b": -0.1}),
    ({"a": 1001.0, "b": 999.0}, {"a": 1000.0, "b": 1000.0}, {"a": -0.0999, "b": 0.1001}),
])
def test_gmin_change_by_hand(base, finer, expected):
    # 1001 / 1000 is +0.1%; the other order is 1000 / 1001, -0.0999%
    found = division_gmin.changes(gmin_results(base, finer))
    assert found == pytest.approx(expected, abs=1e-4)


def test_gmin_change_just_past_the_limit_fails(monkeypatch, tmp_path, capsys):
    results = gmin_results({"a": 1000.0, "b": 1000.0}, {"a": 1000.0, "b": 1001.01})
    monkeypatch.setattr(division_gmin, "measure", lambda gmin, work: results[gmin])
    monkeypatch.setattr(division_gmin, "table", lambda results: "table\n")
    monkeypatch.setattr(sys, "argv", ["division_gmin", "--out", str(tmp_path / "gmin.rst")])
    with pytest.raises(SystemExit) as stop:
        division_gmin.main()
    assert stop.value.code == 1 and "0.101%" in capsys.readouterr().err


def test_timing_needs_the_run_files(tmp_path):
    (tmp_path / "spec" / "division" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "division" / "tt" / "run.sp").write_text("* no cells\n")
    with pytest.raises(FileNotFoundError):
        division_timing.copy_run(tmp_path, "tt", tmp_path / "work")


def test_timing_fails_on_a_run_that_prints_no_figure(tmp_path):
    (tmp_path / "run.sp").write_text("* empty deck\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(RuntimeError):
        division_timing.timed(tmp_path, tmp_path / "spice", sorted(os.sched_getaffinity(0))[0])
