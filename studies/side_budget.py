import argparse
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches.division import NANO, read_start  # noqa: E402
from iguana_ladder.benches.side_path import (  # noqa: E402
    CODES, CURRENTS, GROUPS, PathError, Point, Run, deck, points, run_folder, run_points)
from iguana_ladder.sizing.ota import TARGET as OTA_GM  # noqa: E402

ALL = "all"
LABELS = (ALL, *GROUPS)
CORNER = spice.CORNERS[0]
CANDIDATES = (("trim", CURRENTS[0]), ("chopping", CURRENTS[1]))
LIMIT = 25.0  # mV at out, in every sample of the budget
BUDGET_SAMPLES = 40
OTA_SIDE_ERROR = 0.90  # %, 1 sigma between the OTA's outputs, from the OTA mismatch study
SAMPLES = 200


class BudgetError(RuntimeError):
    """A sample that is missing, can't be read or failed to run."""


# RUNS
def sample_runs(seed: int) -> dict[str, Run]:
    runs = {ALL: Run(seed=seed)}
    runs.update({group: Run(seed=seed, groups=frozenset({group})) for group in GROUPS})
    return runs


def folder_of(run: Run, work: Path) -> Path:
    """The run folder that run_points uses."""
    return run_folder(run, work)


def read_points(run: Run, work: Path, text: str) -> list[Point]:
    """The points of a finished run; a missing log, another deck, an error line or a short or garbled figure fails."""
    folder = folder_of(run, work)
    log, written = folder / "run.log", folder / "run.sp"
    if not log.is_file() or not written.is_file():
        raise BudgetError(f"{folder} holds no finished run")
    if written.read_text() != text:
        raise BudgetError(f"{written} is not the deck of this run")
    found = log.read_text()
    errors = [line.strip() for line in found.splitlines() if spice.ERROR.search(line)]
    if errors:
        raise BudgetError(f"{log}: {errors[0]}")
    try:
        return points(found, run.currents)
    except PathError as error:
        raise BudgetError(f"{log}: {error}") from None


def check_sample(seed: int, found: dict[str, list[Point]]) -> None:
    """Every run of a sample present, each with one point for every code and current."""
    missing = [label for label in LABELS if label not in found]
    if missing:
        raise BudgetError(f"seed {seed} lacks the runs {', '.join(missing)}")
    for label in LABELS:
        keys = sorted((point.code, point.current) for point in found[label])
        if keys != sorted((code, current) for code in CODES for current in CURRENTS):
            raise BudgetError(f"seed {seed}, {label}: the points are {keys}, not every code and current once")


def run_samples(seeds: list[int], work: Path, jobs: int, runner=run_points) -> dict[int, dict[str, list[Point]]]:
    """Every run of every sample, reusing a run folder whose log already reads.

    The first run that fails stops the study with its seed, after the runs already started finish.
    """
    drops = read_start()
    results: dict[int, dict[str, list[Point]]] = {seed: {} for seed in seeds}
    pending = []
    for seed in seeds:
        for label, run in sample_runs(seed).items():
            try:
                results[seed][label] = read_points(run, work, deck(run, drops))
            except BudgetError:
                pending.append((seed, label, run))
    print(f"{len(seeds) * len(LABELS) - len(pending)} runs reused, {len(pending)} to run", flush=True)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(runner, run, work): (seed, label) for seed, label, run in pending}
        for done, future in enumerate(as_completed(futures), start=1):
            seed, label = futures[future]
            try:
                results[seed][label] = future.result()
            except Exception as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise BudgetError(f"seed {seed}, {label}: {error}") from None
            if done % 50 == 0 or done == len(pending):
                print(f"{done} of {len(pending)} runs, {time.monotonic() - start:.0f} s", flush=True)

    for seed in seeds:
        check_sample(seed, results[seed])
    return results


# FIGURES
def error_pct(point: Point, kind: str) -> float:
    return 100 * {"path": point.path_error, "split": point.split_error, "mirror": point.mirror_error}[kind]


def by_seed(results: dict[int, dict[str, list[Point]]], label: str, code: int, current: float,
            figure) -> dict[int, float]:
    """One figure of one point over the samples, by seed."""
    values = {}
    for seed, found in results.items():
        chosen = [point for point in found[label] if point.code == code and point.current == current]
        if len(chosen) != 1:
            raise BudgetError(f"seed {seed}, {label} holds {len(chosen)} points at code {code}, {current:g} A")
        values[seed] = figure(chosen[0])
    return values


def sigma(values) -> float:
    """Sample standard deviation; fewer than two values fail."""
    values = list(values)
    if len(values) < 2:
        raise BudgetError(f"a sigma needs two samples or more, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise BudgetError("a sample is not a finite number")
    return statistics.stdev(values)


def share(group_sigma: float, all_sigma: float) -> float:
    """A group's part of the whole path's variance."""
    if not all_sigma > 0:
        raise BudgetError(f"the whole path's sigma is {all_sigma}, so no share can be taken")
    return (group_sigma / all_sigma) ** 2


def root_sum_square(sigmas) -> float:
    return math.sqrt(sum(value * value for value in sigmas))


def worst(values: dict[int, float]) -> tuple[float, int]:
    """The value of largest magnitude, with its sign, and its seed; a tie goes to the lower seed."""
    if not values:
        raise BudgetError("no samples to take the worst of")
    seed = min(values, key=lambda key: (-abs(values[key]), key))
    return values[seed], seed


def over_limit(values: dict[int, float], limit: float = LIMIT) -> list[int]:
    """Seeds whose magnitude is over the limit; the limit itself passes."""
    return sorted(seed for seed, value in values.items() if abs(value) > limit)


def combined(errors) -> float:
    """Relative error of a path whose parts' errors multiply."""
    return math.prod(1 + error for error in errors) - 1


def product_gaps(results) -> dict[int, float]:
    """By seed, the gap of largest magnitude over the points between the all-on path error and the
    product of the groups' alone, in percentage points."""
    gaps = {}
    for seed, found in results.items():
        signed = []
        for code in CODES:
            for current in CURRENTS:
                def path(label: str) -> float:
                    return by_seed({seed: found}, label, code, current, lambda point: point.path_error)[seed]
                signed.append(100 * (path(ALL) - combined(path(group) for group in GROUPS)))
        gaps[seed] = worst(dict(enumerate(signed)))[0]
    return gaps


def ota_offset_mv(current: float, side_error: float = OTA_SIDE_ERROR, gm: float = OTA_GM) -> float:
    """The OTA's own output mismatch at out, 1 sigma, in mV."""
    return 1000 * side_error / 100 * current / gm


# DOCUMENT
def list_table(header: list[str], rows: list[list[str]], widths: str | None = None) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines + [""]


def group_sigmas(results, code: int, current: float) -> dict[str, dict[str, float]]:
    """Sigma in % of each kind of error, by run label."""
    return {kind: {label: sigma(by_seed(results, label, code, current, lambda point: error_pct(point, kind)).values())
                   for label in LABELS}
            for kind in ("split", "mirror", "path")}


def group_rows(results, code: int) -> list[list[str]]:
    """Rows of one code, each cell at both currents; the split is given for the splitter's groups and the
    mirror's error for the mirror alone, because the other groups do not reach them."""
    found = [group_sigmas(results, code, current) for current in CURRENTS]
    splitter = [group for group in GROUPS if group != "mirror"]

    def pair(values) -> str:
        return " / ".join(f"{value:.2f}" for value in values)

    rows = []
    for group, (title, _) in GROUPS.items():
        rows.append([title, pair(sigmas["split"][group] for sigmas in found) if group != "mirror" else "",
                     pair(sigmas["mirror"][group] for sigmas in found) if group == "mirror" else "",
                     pair(sigmas["path"][group] for sigmas in found),
                     " / ".join(f"{share(sigmas['path'][group], sigmas['path'][ALL]):.3f}" for sigmas in found)])
    totals = [root_sum_square(sigmas["path"][group] for group in GROUPS) for sigmas in found]
    rows.append(["root-sum-square of the groups",
                 pair(root_sum_square(sigmas["split"][group] for group in splitter) for sigmas in found),
                 pair(sigmas["mirror"]["mirror"] for sigmas in found), pair(totals),
                 " / ".join(f"{share(total, sigmas['path'][ALL]):.3f}" for total, sigmas in zip(totals, found))])
    rows.append(["all groups on", pair(sigmas["split"][ALL] for sigmas in found),
                 pair(sigmas["mirror"][ALL] for sigmas in found), pair(sigmas["path"][ALL] for sigmas in found),
                 " / ".join("1" for _ in found)])
    return rows


def cross_terms(results) -> tuple[float, float]:
    """The largest split sigma of the mirror group and mirror sigma of the splitter's groups, in %."""
    split, mirror = 0.0, 0.0
    for code in CODES:
        for current in CURRENTS:
            sigmas = group_sigmas(results, code, current)
            split = max(split, sigmas["split"]["mirror"])
            mirror = max(mirror, *(sigmas["mirror"][group] for group in GROUPS if group != "mirror"))
    return split, mirror


def offset_rows(results, seeds: list[int]) -> list[list[str]]:
    rows = []
    for name, current in CANDIDATES:
        for code in CODES:
            values = by_seed(results, ALL, code, current, lambda point: point.offset_mv())
            budget = {seed: values[seed] for seed in seeds[:BUDGET_SAMPLES]}
            value, seed = worst(values)
            budget_value, budget_seed = worst(budget)
            rows.append([f"{name}, {current / NANO:g} nA", str(code),
                         f"{sigma(values.values()):.1f}", f"{value:+.1f} (seed {seed})",
                         f"{sigma(budget.values()):.1f}", f"{budget_value:+.1f} (seed {budget_seed})",
                         str(len(over_limit(budget))), f"{ota_offset_mv(current):.1f}",
                         f"{root_sum_square([sigma(values.values()), ota_offset_mv(current)]):.1f}"])
    return rows


def document(results, seeds: list[int], jobs: int = 3) -> str:
    count, budget = len(seeds), min(len(seeds), BUDGET_SAMPLES)
    command = f"make study-side-matching SIDE_SAMPLES={count} STUDY_JOBS={jobs}"
    lines = [".. Generated by `make study-side-matching` from studies/side_budget.py; do not edit.", "",
             "Side-path mismatch budget", "=========================", "",
             "The side-path bench holds both splitter sides and a stand-in for side B's nfet mirror, drawn "
             "from the kit's devices. Its ideal parts are bench-only: the input current sources (GA, GB), the "
             "sources that hold both outputs at the string's last tap (EOA, EOB), the code word and its bit "
             "sources, the bias current, the mirror's common source and drain sources (VCS, VMO), the "
             "controlled source that copies side B's output into the mirror's input (FMI) and the mirror's "
             "ideal gate amplifier (EGATE). The OTA is not in the bench.", "",
             f"We ran seeds 1 to {seeds[-1]} ({count} samples) at {CORNER.name}, {CORNER.temp:g} C, "
             f"{CORNER.vdd:g} V, once with the mismatch of every device group on and once with each group's "
             f"alone, at codes {CODES[0]} and {CODES[1]} and at {CURRENTS[0] / NANO:g} nA and "
             f"{CURRENTS[1] / NANO:g} nA into each side, with `{command}`. A group's run keeps every device's "
             "draw and switches the other groups' mismatch off, so the runs of a sample can be compared. "
             "Errors are 100 (I_A / I_B - 1) for the split, 100 (I_M / I_B - 1) for the mirror and "
             "100 (I_A / I_M - 1) for the path, and each sigma of the group tables is taken over all samples.", ""]
    if count < SAMPLES:
        lines += [f"The study is set for {SAMPLES} samples. This run was cut to {count} to finish in the time "
                  "given, so the tables below hold fewer samples than the third review (case T3) asks for.", ""]
    currents = " / ".join(f"{current / NANO:g}" for current in CURRENTS)
    split, mirror = cross_terms(results)
    lines += [f"Each cell gives the figure at {currents} nA. The share is a group's sigma squared over that of "
              "all groups on, and the root-sum-square row shows how far the groups add. The mirror group moves "
              f"the split by at most {split:.3f}% (1 sigma) and the splitter's groups move the mirror's error by "
              f"at most {mirror:.3f}%, so those cells are left empty.", ""]
    gap, seed = worst(product_gaps(results))
    lines += ["Within a sample the groups combine as parts of one path. The all-on path error and the product "
              f"of the groups' (1 + e), less one, differ by at most {abs(gap):.2f} percentage points (seed {seed}). "
              "A difference between the root-sum-square row and the all-on sigma therefore comes from chance "
              f"correlation between the groups' draws over {count} samples.", ""]
    for code in CODES:
        lines += [f"Code {code}", "-" * len(f"Code {code}"), ""]
        lines += list_table(["device group", "split sigma (%)", "mirror sigma (%)", "path sigma (%)",
                             "share of path variance"], group_rows(results, code), "36 16 16 16 16")
    lines += ["Offset at out", "-------------", "",
              "The offset at out is 2000 (I_A - I_M) / (I_A + I_M) I_cm / Gm, the input that nulls out when each "
              f"side follows its own ratio, with Gm of {OTA_GM / NANO:g} nA/V, all groups on. "
              "Neither candidate's correction is in the bench, so these are the offsets that a trim must cancel "
              f"at {CANDIDATES[0][1] / NANO:g} nA and that chopping must cancel at {CANDIDATES[1][1] / NANO:g} nA. "
              f"The budget holds {LIMIT:g} mV in each of {BUDGET_SAMPLES} samples, which are seeds 1 to {budget} here. "
              f"The OTA's own output mismatch ({OTA_SIDE_ERROR:.2f}%, 1 sigma, from the OTA mismatch study) is not "
              "in this bench. It is given as a separate 1-sigma term, and the last column adds it to the path's "
              f"sigma over {count} samples as a root-sum-square, since the two come from separate devices.", ""]
    lines += list_table(["candidate, I_cm", "code", f"sigma, {count} samples (mV)", f"worst, {count} samples (mV)",
                         f"sigma, seeds 1 to {budget} (mV)", f"worst, seeds 1 to {budget} (mV)",
                         f"over {LIMIT:g} mV, seeds 1 to {budget}", "OTA term, 1 sigma (mV)",
                         "path and OTA, 1 sigma (mV)"],
                        offset_rows(results, seeds))
    return "\n".join(lines)


def main() -> None:
    parser = argparse.ArgumentParser(description="Side-path mismatch by device group over fixed-seed samples at tt.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "studies" / "side_budget")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    seeds = list(range(1, args.samples + 1))
    try:
        results = run_samples(seeds, args.work.resolve(), args.jobs)
        text = document(results, seeds, args.jobs)
    except BudgetError as error:
        print(f"side budget failed: {error}", file=sys.stderr)
        sys.exit(1)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
