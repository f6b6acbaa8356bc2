import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import side_budget  # noqa: E402

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches import side_path  # noqa: E402
from iguana_ladder.benches.side_path import CODES, CURRENTS, GROUPS, Point, Run  # noqa: E402


def log_text(currents: list[tuple[float, float, float]]) -> str:
    """A log as the bench prints it, one triple of pA a point, code-major."""
    lines = []
    for a, b, m in currents:
        lines += [f"side_a_pa = {a}", f"side_b_pa = {b}", f"mirror_pa = {m}"]
    return "\n".join(lines) + "\n"


GOOD = [(78.0, 75.0, 76.0), (186.0, 180.0, 181.0), (0.15, 0.14, 0.141), (0.36, 0.34, 0.345)]


def write_run(work: Path, run: Run, text: str, log: str | None) -> Path:
    folder = side_budget.folder_of(run, work)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def fake_points(seed: int, label: str) -> list[Point]:
    scale = 1 + 0.01 * seed + 0.001 * side_budget.LABELS.index(label)
    return [Point(code, current, 100 * scale, 100, 100 * (1 + 0.002 * seed))
            for code in CODES for current in CURRENTS]


# STATISTICS
def test_two_uncorrelated_groups_share_and_add_by_hand():
    # sigma 2 sqrt(3) and 4 / sqrt(3) * 2, orthogonal over four samples, so their sum has sigma sqrt(12 + 64/3)
    first = [3.0, -3.0, 3.0, -3.0]
    second = [4.0, 4.0, -4.0, -4.0]
    whole = [a + b for a, b in zip(first, second)]
    assert side_budget.sigma(first) == pytest.approx(math.sqrt(12))
    assert side_budget.sigma(second) == pytest.approx(math.sqrt(64 / 3))
    assert side_budget.sigma(whole) == pytest.approx(math.sqrt(100 / 3))
    assert side_budget.share(side_budget.sigma(first), side_budget.sigma(whole)) == pytest.approx(0.36)
    assert side_budget.share(side_budget.sigma(second), side_budget.sigma(whole)) == pytest.approx(0.64)
    rss = side_budget.root_sum_square([side_budget.sigma(first), side_budget.sigma(second)])
    assert rss == pytest.approx(side_budget.sigma(whole))


def test_root_sum_square_of_three_and_four_is_five():
    assert side_budget.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert side_budget.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)


def test_sigma_ignores_the_mean():
    assert side_budget.sigma([10.0, 12.0]) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_sigma_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(side_budget.BudgetError):
        side_budget.sigma(values)


def test_share_against_no_variance_fails():
    with pytest.raises(side_budget.BudgetError):
        side_budget.share(1.0, 0.0)


# WORST AND LIMIT
def test_worst_takes_the_largest_magnitude_in_either_order():
    assert side_budget.worst({1: 0.5, 2: -0.7}) == (-0.7, 2)
    assert side_budget.worst({2: -0.7, 1: 0.5}) == (-0.7, 2)
    assert side_budget.worst({1: 0.71, 2: -0.7}) == (0.71, 1)
    assert side_budget.worst({2: -0.7, 1: 0.71}) == (0.71, 1)


def test_worst_of_a_tie_is_the_lower_seed():
    assert side_budget.worst({5: -2.0, 3: 2.0}) == (2.0, 3)


def test_worst_of_no_samples_fails():
    with pytest.raises(side_budget.BudgetError):
        side_budget.worst({})


def test_limit_passes_at_itself_and_fails_just_past_it():
    assert side_budget.over_limit({1: 25.0, 2: -25.0, 3: 10.0}) == []
    assert side_budget.over_limit({1: 25.001, 2: -25.001, 3: 24.999}) == [1, 2]


# FIGURES BY HAND
def test_offset_and_errors_of_a_point_by_hand():
    # 5% more from side A than the mirror sinks, at 2.1 nA and 5 nA/V: 2 x 5 / 205 x 2.1 / 5 V
    point = Point(0, 2.1e-9, 105.0, 100.0, 100.0)
    assert point.offset_mv() == pytest.approx(20.487805, rel=1e-6)
    assert side_budget.error_pct(point, "path") == pytest.approx(5.0)
    assert side_budget.error_pct(point, "split") == pytest.approx(5.0)
    assert side_budget.error_pct(point, "mirror") == pytest.approx(0.0)
    low = Point(15, 5e-9, 100.0, 100.0, 104.0)
    assert side_budget.error_pct(low, "mirror") == pytest.approx(4.0)
    assert low.offset_mv() == pytest.approx(1000 * 2 * (100 - 104) / 204)


def test_ota_term_by_hand():
    # 0.9% of I_cm over 5 nA/V
    assert side_budget.ota_offset_mv(2.1e-9) == pytest.approx(3.78)
    assert side_budget.ota_offset_mv(5e-9) == pytest.approx(9.0)


# RUN FOLDERS
def test_folder_is_the_one_the_bench_writes(tmp_path, monkeypatch):
    used = []

    def fake_run(text, folder, name="run"):
        used.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log_text(GOOD))
        return {}

    monkeypatch.setattr(side_path.spice, "run", fake_run)
    for run in side_budget.sample_runs(7).values():
        side_path.run_points(run, tmp_path)
        assert used[-1] == side_budget.folder_of(run, tmp_path)
    assert len(set(used)) == len(side_budget.LABELS)


def test_a_finished_run_reads(tmp_path):
    run = Run(seed=3, groups=frozenset({"section2"}))
    write_run(tmp_path, run, "deck", log_text(GOOD))
    found = side_budget.read_points(run, tmp_path, "deck")
    expected = [(code, current) for code in CODES for current in CURRENTS]
    assert [(point.code, point.current) for point in found] == expected
    assert found[1].side_a == 186.0 and found[1].mirror == 181.0


def test_a_folder_without_a_log_fails(tmp_path):
    run = Run(seed=3)
    write_run(tmp_path, run, "deck", None)
    with pytest.raises(side_budget.BudgetError, match="no finished run"):
        side_budget.read_points(run, tmp_path, "deck")


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(side_budget.BudgetError):
        side_budget.read_points(Run(seed=3), tmp_path, "deck")


def test_a_log_a_figure_short_fails(tmp_path):
    run = Run(seed=3)
    text = log_text(GOOD).rsplit("mirror_pa", 1)[0]
    write_run(tmp_path, run, "deck", text)
    with pytest.raises(side_budget.BudgetError, match="values"):
        side_budget.read_points(run, tmp_path, "deck")


@pytest.mark.parametrize("garbled", ["mirror_pa = 0.3x45", "mirror_pa = nan", "mirror_pa = -0.345", "mirror_pa ="])
def test_a_garbled_figure_fails(tmp_path, garbled):
    run = Run(seed=3)
    text = log_text(GOOD).replace("mirror_pa = 0.345", garbled)
    assert garbled in text
    write_run(tmp_path, run, "deck", text)
    with pytest.raises(side_budget.BudgetError):
        side_budget.read_points(run, tmp_path, "deck")


def test_a_log_with_an_error_line_fails(tmp_path):
    run = Run(seed=3)
    write_run(tmp_path, run, "deck", "Error: no convergence in dc sweep\n" + log_text(GOOD))
    with pytest.raises(side_budget.BudgetError, match="no convergence"):
        side_budget.read_points(run, tmp_path, "deck")


def test_a_log_of_another_deck_fails(tmp_path):
    run = Run(seed=3)
    write_run(tmp_path, run, "older deck", log_text(GOOD))
    with pytest.raises(side_budget.BudgetError, match="not the deck"):
        side_budget.read_points(run, tmp_path, "deck")


# SAMPLES
def test_a_sample_that_fails_stops_the_study_with_its_seed(tmp_path):
    def runner(run, work):
        if run.seed == 3 and run.groups == frozenset({"section3"}):
            raise spice.SpiceError("ngspice failed: no convergence")
        return fake_points(run.seed, side_budget.ALL if run.groups is None else next(iter(run.groups)))

    with pytest.raises(side_budget.BudgetError, match="seed 3, section3"):
        side_budget.run_samples([1, 2, 3, 4], tmp_path, 1, runner)


def test_a_sample_short_of_a_point_fails(tmp_path):
    def runner(run, work):
        return fake_points(run.seed, "all")[:3]

    with pytest.raises(side_budget.BudgetError, match="seed 1"):
        side_budget.run_samples([1], tmp_path, 1, runner)


def test_check_sample_fails_on_a_missing_run():
    found = {label: fake_points(1, label) for label in side_budget.LABELS if label != "servo"}
    with pytest.raises(side_budget.BudgetError, match="servo"):
        side_budget.check_sample(1, found)


def test_finished_runs_are_reused(tmp_path):
    def writer(run, work):
        folder = side_budget.folder_of(run, work)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(side_path.deck(run))
        (folder / "run.log").write_text(log_text(GOOD))
        return side_path.points(log_text(GOOD))

    def refuse(run, work):
        raise AssertionError(f"seed {run.seed} ran again")

    first = side_budget.run_samples([1, 2], tmp_path, 2, writer)
    again = side_budget.run_samples([1, 2], tmp_path, 2, refuse)
    assert again == first

    # a run whose log is lost runs again
    (side_budget.folder_of(Run(seed=2, groups=frozenset({"servo"})), tmp_path) / "run.log").unlink()
    with pytest.raises(side_budget.BudgetError, match="seed 2, servo"):
        side_budget.run_samples([1, 2], tmp_path, 1, refuse)


# DOCUMENT
def test_document_of_fabricated_samples():
    results = {seed: {label: fake_points(seed, label) for label in side_budget.LABELS} for seed in range(1, 6)}
    text = side_budget.document(results, list(range(1, 6)))
    assert text.startswith(".. Generated by `make study-side-matching` from studies/side_budget.py; do not edit.\n")
    assert "seeds 1 to 5 (5 samples)" in text
    assert text.count(".. list-table::") == len(CODES) + 1
    assert all(title in text for title, _ in GROUPS.values())
    # side A leads the mirror by 0.8% a seed, so the worst at 2.1 nA is seed 5: 2 x 4 / 206 x 2.1 / 5 V
    worst = 1000 * 2 * (105 - 101) / (105 + 101) * 2.1e-9 / 5e-9
    assert f"+{worst:.1f} (seed 5)" in text


def test_errors_of_parts_multiply_by_hand():
    assert side_budget.combined([0.1, 0.2]) == pytest.approx(0.32)
    assert side_budget.combined([0.2, 0.1]) == pytest.approx(0.32)
    assert side_budget.combined([-0.1, 0.1]) == pytest.approx(-0.01)


def test_product_gap_of_a_sample_by_hand():
    # every group alone 1% and the whole 12% over the mirror: (1.01)^9 - 1 is 9.369%
    found = {label: [Point(code, current, 101.0, 100.0, 100.0) for code in CODES for current in CURRENTS]
             for label in GROUPS}
    found[side_budget.ALL] = [Point(code, current, 112.0, 100.0, 100.0) for code in CODES for current in CURRENTS]
    gaps = side_budget.product_gaps({4: found})
    assert gaps[4] == pytest.approx(12.0 - 100 * (1.01 ** 9 - 1))
