import math
import re
from pathlib import Path

import pytest

from iguana_ladder.benches import temp
from iguana_ladder.benches.division import StartError
from iguana_ladder.benches.tau import CORE_NODES
from iguana_ladder.benches.tau_figures import TauFigureError
from iguana_ladder.benches.temp_figures import (CODES, FILE, RCOMP_FILE, TEMPERATURES, column, deviation, figures,
                                                 read_record_lines)
from iguana_ladder.blocks.integrator import IntegratorCell

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# SWEEPS

def sweep(path: Path, tau: float, column: str = "v(out)", points: int = 26) -> None:
    rows = [f"frequency {column} {column}"]
    for k in range(points):
        frequency = 1e-3 * 10 ** (k / 5)
        value = 1 / complex(1, 2 * math.pi * frequency * tau)
        rows.append(f"{frequency:.6e} {value.real:.9e} {value.imag:.9e}")
    path.write_text("\n".join(rows) + "\n")


def current(path: Path, kohm: float) -> None:
    rows = ["frequency i(vrcomp) i(vrcomp)"] + [f"{1e-3 * 10 ** (k / 5):.6e} {-1 / (kohm * 1e3):.9e} 0"
                                                  for k in range(26)]
    path.write_text("\n".join(rows) + "\n")


def folder_with(tmp_path: Path, scale: dict[float, float]) -> Path:
    """Sweeps of every code and temperature, tau(code) = 0.25 s x 1.2^code times scale[temperature]."""
    for celsius in TEMPERATURES:
        (tmp_path / column(celsius)).mkdir()
        for code in CODES:
            sweep(path_of(tmp_path, celsius, code), 0.25 * 1.2 ** code * scale.get(celsius, 1.0))
        current(tmp_path / column(celsius) / RCOMP_FILE.format(celsius=celsius), 1000 * scale.get(celsius, 1.0))
    return tmp_path


def path_of(folder: Path, celsius: float, code: int) -> Path:
    return folder / column(celsius) / FILE.format(celsius=celsius, code=code)


def values(found: list[tuple[str, float]], name: str) -> list[float]:
    return [value for figure, value in found if figure == name]


def test_flat_tau_reads_no_drift(tmp_path):
    found = figures(folder_with(tmp_path, {}))
    assert len(values(found, "dev_pct")) == len(values(found, "dev100_pct")) == 16
    assert max(values(found, "dev_pct")) < 1e-3
    assert values(found, "rcomp_kohm") == pytest.approx([1000.0] * len(TEMPERATURES))


def test_drift_just_past_the_row(tmp_path):
    # 5.01% at 85 C reads over the tau_temperature row's 5%
    found = figures(folder_with(tmp_path, {85: 1.0501}))
    assert all(5.0 < value < 5.02 for value in values(found, "dev_pct"))


@pytest.mark.parametrize("cold, hot", [(0.97, 1.01), (1.01, 0.97)])
def test_worst_temperature_in_either_order(tmp_path, cold, hot):
    found = figures(folder_with(tmp_path, {0: cold, 85: hot}))
    assert values(found, "dev_pct")[0] == pytest.approx(3.0, abs=0.01)


def test_hundred_degrees_only_in_the_stretch_figure(tmp_path):
    found = figures(folder_with(tmp_path, {85: 1.01, 100: 1.04}))
    assert values(found, "dev_pct")[5] == pytest.approx(1.0, abs=0.01)
    assert values(found, "dev100_pct")[5] == pytest.approx(4.0, abs=0.01)


def test_deviation_needs_the_reference():
    with pytest.raises(TauFigureError):
        deviation({0: 1.0, 85: 1.1}, (0, 85))
    with pytest.raises(TauFigureError):
        deviation({27: 1.0}, (0, 85))


@pytest.mark.parametrize("change", ["missing", "short", "garbled", "rcomp"])
def test_bad_sweep_fails(tmp_path, change):
    folder = folder_with(tmp_path, {})
    path = path_of(folder, 85, 7)
    if change == "missing":
        path.unlink()
    elif change == "short":
        sweep(path, 1.0, points=2)
    elif change == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 3))
    else:
        (folder / column(50) / RCOMP_FILE.format(celsius=50)).write_text("frequency v(out) v(out)\n1 0 0\n")
    with pytest.raises(TauFigureError):
        figures(folder)


def test_bad_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("figure,index,value\ndev_pct,0,x\n")
    with pytest.raises(TauFigureError):
        read_record_lines(path)
    path.write_text("figure,index,value\ndev_pct,1,0.5\n")
    with pytest.raises(TauFigureError):
        read_record_lines(path)
    with pytest.raises(TauFigureError):
        read_record_lines(tmp_path / "none.csv")


# DECK

def fake_drops() -> dict[str, dict[str, float]]:
    return {name: {node: 0.5 + k / 100 for node in CORE_NODES} for k, name in enumerate(temp.COLUMNS)}


def test_deck_writes_every_sweep_the_figures_read():
    drops = fake_drops()["t85"]
    deck = temp.temperature_deck([".include header.spice"], 85, drops, IntegratorCell())
    written = re.findall(r"^wrdata (\S+) v\(out\)$", deck, re.M)
    assert written == [FILE.format(celsius=85, code=code) for code in CODES]
    assert re.findall(r"^wrdata (\S+) i\(vrcomp\)$", deck, re.M) == [RCOMP_FILE.format(celsius=85)]
    assert "\nset temp = 85\n" in deck and deck.count("\nac ") == 16


def test_nodesets_are_numbers():
    # expressions over a parameter per node cost about 14 s a point
    deck = temp.temperature_deck([], 0, fake_drops()["t0"], IntegratorCell())
    assert ".nodeset v(out)={vdd - 0.500000}" in deck.splitlines()
    assert deck.count(".param") == 1 and ".param vin=0.8" in deck


def test_run_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert temp.signoff_run() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bad_start_table_fails(tmp_path):
    path = tmp_path / "start.csv"
    path.write_text("node," + ",".join(temp.COLUMNS) + "\nout,1,1,1,1\n")
    with pytest.raises(StartError):
        temp.read_start(path)
    with pytest.raises(StartError, match="make temp-start"):
        temp.read_start(tmp_path / "none.csv")


def test_copy_of_rcomp_is_the_cells():
    cell = IntegratorCell()
    lines = temp.rcomp_lines(cell)
    assert len([line for line in lines if "res_high_po" in line]) == 2 * cell.bias.pieces
    drawn = [line for line in cell.bias.spice().splitlines() if "res_high_po" in line]
    assert {line.split(" ", 4)[4] for line in lines if "res_high_po" in line} == {line.split(" ", 4)[4] for line in drawn}


# HAND CHECKS AGAINST THE RECORDED RUN

def recorded() -> dict[str, list[float]]:
    return read_record_lines(CASES / "temp.csv")


def drift(values: list[float], celsius: float) -> float:
    at = dict(zip(TEMPERATURES, values))
    return (at[celsius] / at[27] - 1) * 100


def test_record_holds_every_figure():
    found = recorded()
    assert len(found["dev_pct"]) == len(found["dev100_pct"]) == 16 and len(found["tau_s"]) == 80
    assert len(found["rcomp_kohm"]) == len(TEMPERATURES)


def test_rcomp_drift_against_a_single_piece():
    # a piece of W 0.35 um and L 20 um reads 20.86 and 21.49 kOhm at 27 and 81 C in the set that
    # sign-off loads (architecture plan, OTA and master-slave loop), 0.0559% per C, so +3.24% to 85 C
    assert drift(recorded()["rcomp_kohm"], 85) == pytest.approx((21.49 / 20.86 - 1) / 54 * 58 * 100, abs=0.3)


# Listed miss: tau at code 0 drifts 1.3 points less than R_comp from 27 to 85 C, so the rest of
# the chain (the slave's Gm against the master's, I_R / I_ms) moves by about -1.3%.
@pytest.mark.xfail(strict=True, reason="listed miss: tau's drift at code 0 is 1.3 points under R_comp's at 85 C")
def test_tau_drift_follows_rcomp():
    found = recorded()
    tau0 = [found["tau_s"][16 * j] for j in range(len(TEMPERATURES))]
    for celsius in (0, 85):
        assert drift(tau0, celsius) == pytest.approx(drift(found["rcomp_kohm"], celsius), abs=0.5), celsius
