import math
from fractions import Fraction
from pathlib import Path

import pytest

from iguana_ladder.benches import ota_figures
from iguana_ladder.benches.ota import COMMON_MODES, ota_deck
from iguana_ladder.benches.ota_figures import SweepError, figures, incremental_gm, linear_range, read_sweep
from iguana_ladder.blocks.ota import OtaCell
from iguana_ladder.sizing import ota as sizing
from iguana_ladder.sizing.ota import SizingError, Slopes, gm, side_current
from iguana_ladder.sizing.tau import TauError, tau

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.005
INPUTS = [round(-0.4 + STEP * k, 6) for k in range(161)]


# SIZING

def test_side_current_by_hand():
    # 6 nA over two sides of 1.25 (gate copy of 1/4) and a bump of 20 / (2 x 16)
    assert side_current(6e-9, OtaCell()) == pytest.approx(6e-9 / 3.125, rel=1e-12)


def test_gm_against_hand_calculation():
    # side 1.92 nA; kappa 1/1.3 = 0.769231; feedback 1 + 1.9 + 0.769231 x 1.2 = 3.823077;
    # Gm = 0.230769 x 1.92e-9 / 0.025 / 3.823077 = 4.6358e-9
    value = gm(6e-9, OtaCell(), Slopes(input_n=1.3, source_n=1.9, diode_n=1.2), 0.025)
    assert value == pytest.approx(4.6358e-9, rel=1e-4)


def test_gm_falls_with_either_degeneration():
    base = gm(6e-9, OtaCell(), Slopes(1.3, 1.9, 1.2), 0.025)
    assert gm(6e-9, OtaCell(), Slopes(1.3, 3.8, 1.2), 0.025) < base
    assert gm(6e-9, OtaCell(), Slopes(1.3, 1.9, 2.4), 0.025) < base


@pytest.mark.parametrize("slopes", [(0.9, 1.9, 1.2), (1.3, math.nan, 1.2), (1.3, 1.9, -1.0)])
def test_slopes_out_of_range_fail(slopes):
    with pytest.raises(SizingError):
        Slopes(*slopes)


def test_gm_needs_positive_current():
    with pytest.raises(SizingError):
        gm(-1e-9, OtaCell(), Slopes(1.3, 1.9, 1.2), 0.025)


def test_slopes_need_every_probe():
    with pytest.raises(SizingError):
        sizing.slopes_from({"input_gm": 1e-8, "input_gmbs": 3e-9}, 0.025)


def test_table_round_trip(tmp_path):
    values = dict(zip(sizing.FIELDS, (1.3, 1.9, 1.2, 0.0258, 6.6e-9, 5e-9)))
    sizing.write_table(values, tmp_path / "table.csv")
    assert sizing.read_table(tmp_path / "table.csv") == pytest.approx(values)


@pytest.mark.parametrize("text", ["quantity,value\ninput_n,1.3\n", "quantity,value\ninput_n,many\n",
                                  "quantity,value\ntail_current,-1e-9\n"])
def test_garbled_or_short_table_fails(tmp_path, text):
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(SizingError):
        sizing.read_table(tmp_path / "table.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError):
        sizing.read_table(tmp_path / "none.csv")


def test_committed_sizing_reproduces(tmp_path):
    committed = sizing.read_table()
    found = sizing.size(tmp_path)
    assert found["tail_current"] == pytest.approx(committed["tail_current"], rel=1e-3)
    assert found["gm"] == pytest.approx(sizing.TARGET, rel=1e-3)


# TAU

def test_tau_against_hand_calculation():
    # 17 pF x 64 / 5 nA/V = 0.2176 s
    assert tau(17e-12, 5e-9, Fraction(64)) == pytest.approx(0.2176, rel=1e-9)


def test_tau_with_output_conductance():
    # go of 1% of gm_eff = 78.125 pA/V shortens tau by 1/1.01
    assert tau(17e-12, 5e-9, 64, go=0.78125e-12) == pytest.approx(0.2176 / 1.01, rel=1e-9)


@pytest.mark.parametrize("arguments", [(0, 5e-9, 64), (17e-12, -5e-9, 64), (17e-12, 5e-9, 0), (17e-12, 5e-9, 64, -1e-12)])
def test_tau_refuses_nonsense(arguments):
    with pytest.raises(TauError):
        tau(*arguments)


# BENCH

def test_committed_bench_is_current():
    assert (ROOT / "benches" / "ota.sp").read_text() == ota_deck()


def test_bench_bias_copies_the_cell():
    deck = ota_deck(OtaCell(), 6e-9)
    assert deck.count("XTAILCOPY") == OtaCell().tail_units * OtaCell().tail_series
    assert deck.count("alterparam cm=") == len(COMMON_MODES)
    assert "ITAIL vctrl 0 6e-09" in deck


def test_replica_holds_the_source_three_thermal_voltages_under_the_well():
    line = next(line for line in ota_deck(OtaCell(), 6e-9).splitlines() if line.startswith("BREPLICA"))
    assert line.startswith("BREPLICA xr cm V = ")
    slope = float(line.split("=")[1].split("*")[0])
    # the source sits under the common mode, by 77.6 mV at 27 C and 92.6 mV at 85 C
    assert slope * (27 + 273.15) == pytest.approx(-3 * sizing.thermal_voltage(27), rel=1e-4)
    assert slope * (85 + 273.15) == pytest.approx(-0.0926, abs=1e-4)


# LINEAR RANGE

def curve(shape):
    return [shape(v) for v in INPUTS]


def test_known_range_of_a_parabola():
    # Gm falls as 1 - (v / a)^2, 5% down at v = a sqrt(0.05) = 0.25 V, so 500 mVpp
    a = 0.25 / math.sqrt(0.05)
    assert linear_range(INPUTS, curve(lambda v: 1 - (v / a) ** 2)) == pytest.approx(0.5, abs=2e-4)


def test_flat_curve_reaches_the_sweep_ends():
    assert linear_range(INPUTS, curve(lambda v: 2.0)) == pytest.approx(0.8)


def test_just_past_the_band_at_one_end():
    gm_values = curve(lambda v: 1.0)
    gm_values[-1] = 1.0501
    span = linear_range(INPUTS, gm_values)
    assert span < 0.8
    assert span == pytest.approx(0.8, abs=STEP)


def test_just_inside_the_band_at_one_end():
    gm_values = curve(lambda v: 1.0)
    gm_values[-1] = 1.0499
    assert linear_range(INPUTS, gm_values) == pytest.approx(0.8)


@pytest.mark.parametrize("sign", [1, -1])
def test_narrower_side_sets_the_range(sign):
    # leaves the band at 0.1 V on one side and 0.3 V on the other, in both orders
    def shape(v):
        edge = 0.1 if sign * v > 0 else 0.3
        return 1 - 0.05 * (v / edge) ** 2
    assert linear_range(INPUTS, curve(shape)) == pytest.approx(0.2, abs=1e-3)


def test_rising_gm_counts_as_well_as_falling():
    a = 0.25 / math.sqrt(0.05)
    assert linear_range(INPUTS, curve(lambda v: 1 + (v / a) ** 2)) == pytest.approx(0.5, abs=2e-4)


def test_no_zero_point_fails():
    with pytest.raises(SweepError):
        linear_range([v + 0.0025 for v in INPUTS], curve(lambda v: 1.0))


def test_uneven_sweep_fails():
    inputs = list(INPUTS)
    inputs[3] += 0.001
    with pytest.raises(SweepError):
        incremental_gm(inputs, [0.0] * len(inputs), [0.0] * len(inputs))


def write_sweep(path, gm_value=5e-9, rest=5e-9, header="v-sweep i(voa) i(vob)"):
    rows = [f"{v:.6e} {rest - gm_value * v / 2:.6e} {rest + gm_value * v / 2:.6e}" for v in INPUTS]
    path.write_text("\n".join([header, *rows]) + "\n")


def test_figures_of_a_linear_ota(tmp_path):
    write_sweep(tmp_path / "ota_cm0.8.txt")
    found = figures(tmp_path / "ota_cm0.8.txt")
    assert found["gm_na_per_v"] == pytest.approx(5.0, rel=1e-6)
    assert found["linear_range_mvpp"] == pytest.approx(800)
    assert found["quiescent_na"] == pytest.approx(5.0)
    assert abs(found["side_error_pct"]) < 1e-6


def test_garbled_header_fails(tmp_path):
    write_sweep(tmp_path / "ota_cm0.8.txt", header="v-sweep i(voa)")
    with pytest.raises(SweepError):
        read_sweep(tmp_path / "ota_cm0.8.txt")


def test_garbled_line_fails(tmp_path):
    write_sweep(tmp_path / "ota_cm0.8.txt")
    text = (tmp_path / "ota_cm0.8.txt").read_text().replace("e-09", "e-0x", 1)
    (tmp_path / "ota_cm0.8.txt").write_text(text)
    with pytest.raises(SweepError):
        read_sweep(tmp_path / "ota_cm0.8.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        read_sweep(tmp_path / "ota_cm0.8.txt")


def test_post_script_needs_three_sweeps(tmp_path, monkeypatch, capsys):
    for cm in (0.6, 0.8):
        write_sweep(tmp_path / f"ota_cm{cm}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_figures.main() == 1
    assert "linear_range_mvpp" not in capsys.readouterr().out


def test_post_script_fails_on_a_garbled_sweep(tmp_path, monkeypatch, capsys):
    for cm in (0.6, 0.8, 1.0):
        write_sweep(tmp_path / f"ota_cm{cm}.txt")
    (tmp_path / "ota_cm1.0.txt").write_text("v-sweep i(voa) i(vob)\n0 1 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_figures.main() == 1
    assert "linear_range_mvpp" not in capsys.readouterr().out


def test_post_script_prints_every_sweep(tmp_path, monkeypatch, capsys):
    for cm in (0.6, 0.8, 1.0):
        write_sweep(tmp_path / f"ota_cm{cm}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_figures.main() == 0
    assert capsys.readouterr().out.count("linear_range_mvpp = 800") == 3
