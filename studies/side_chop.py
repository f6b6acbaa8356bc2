import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder import spice  # noqa: E402
from iguana_ladder.benches import side_chop as chop  # noqa: E402
from iguana_ladder.benches.side_path import PathError, Run, run_points  # noqa: E402

TT, FF_HOT = spice.CORNERS[0], spice.CORNERS[2]
CODES = (0, 15)
SIGNAL = 0.5e-9  # A, the input difference of the gain runs
FREQUENCIES = (20.0, 200.0)  # Hz
SAMPLE = 22  # seed of the mismatch sample with a large side error
COMMAND = "make study-side-chop"
STAGES = ("deciding", "ff_hot", "frequency", "mismatch", "step")
FINE_STEP = chop.MAX_STEP / 4  # s, a second simulation of the deciding case at code 0


# CASES

def stage_cases(stage: str) -> list[chop.Case]:
    """Chopped and held runs of one stage, in the order they are run."""
    if stage == "deciding":
        runs = [(TT, FREQUENCIES[0], code, None) for code in CODES]
    elif stage == "ff_hot":
        runs = [(FF_HOT, FREQUENCIES[0], code, None) for code in CODES]
    elif stage == "frequency":
        runs = [(corner, FREQUENCIES[1], code, None) for corner in (TT, FF_HOT) for code in CODES]
    elif stage == "step":
        return [chop.Case(TT, 0, FREQUENCIES[0], difference, step=FINE_STEP) for difference in (0.0, SIGNAL)]
    elif stage == "mismatch":
        return [chop.Case(TT, code, FREQUENCIES[0], 0.0, SAMPLE, held) for code in CODES for held in (None, 1, 2)]
    else:
        raise chop.ChopError(f"no stage {stage!r}")
    cases = []
    for corner, frequency, code, seed in runs:
        for difference in (0.0, SIGNAL):
            chopped = chop.Case(corner, code, frequency, difference, seed)
            cases.append(chopped)
            if frequency == FREQUENCIES[0]:
                cases.append(chop.held(chopped, 1))
    return cases


def run_case(case: chop.Case, work: Path, reuse: bool = False) -> tuple[object, float]:
    """A held run's currents in pA, or a chopped run's waves, with the wall time; a failure is kept as its text."""
    start = time.monotonic()
    try:
        if case.held:
            result = chop.static_currents(case, work, reuse)
        else:
            result = chop.chopped_waves(case, work, reuse)
    except (chop.ChopError, spice.SpiceError, spice.KitError) as error:
        result = f"{type(error).__name__}: {error}"
    record = chop.folder_of(case, work) / "wall_s.txt"
    if not reuse:
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(f"{time.monotonic() - start:.1f}\n")
    return result, float(record.read_text()) if record.is_file() else float("nan")


# FIGURES

def static_of(results: dict, case: chop.Case, phase: int = 1) -> float:
    """Out current in A with a phase held, at 20 Hz's held runs, which serve every frequency."""
    found = results.get(chop.held(case, phase))
    if not isinstance(found, dict):
        raise chop.ChopError(f"no held run for {case.name}")
    return found["out"] * 1e-12


def waves_of(results: dict, case: chop.Case) -> dict[str, chop.Wave]:
    found = results.get(case)
    if not isinstance(found, dict) or "out" not in found or not isinstance(found["out"], chop.Wave):
        raise chop.ChopError(f"no waveform for {case.name}")
    return found


def gain_rows(results: dict) -> list[dict]:
    rows = []
    for case in results:
        if case.held or case.seed is not None or case.difference != SIGNAL:
            continue
        zero = replace(case, difference=0.0)
        try:
            tolerance = chop.gain_tolerance(case.code, SIGNAL)
            signal = chop.chopped_signal(waves_of(results, zero)["out"], waves_of(results, case)["out"],
                                         case.period, tolerance, case.settle_periods)
            chopped = (0.0, signal)
            static = (static_of(results, zero), static_of(results, case))
            error = chop.gain_error(chopped, static)
        except chop.ChopError as problem:
            rows.append({"case": case, "failed": str(problem) + spread(results, zero, case)})
            continue
        rows.append({"case": case, "static": static[1] - static[0], "chopped": chopped[1] - chopped[0],
                     "error": error, "tau": -error / 100 * case.period / 4, "passes": chop.gain_passes(error)})
    return rows


def spread(results: dict, zero: chop.Case, case: chop.Case) -> str:
    """The least and greatest gain error of single periods after settling, for a case left undecided."""
    try:
        waves = [waves_of(results, run)["out"] for run in (zero, case)]
        static = static_of(results, case) - static_of(results, zero)
    except chop.ChopError:
        return ""
    count = round(case.stop * case.frequency) - case.settle_periods
    averages = [chop.period_averages(wave, case.period, case.settle_periods, count) for wave in waves]
    errors = [100 * ((b - a) / static - 1) for a, b in zip(*averages)]
    return f" (single periods give {min(errors):+.2f}% to {max(errors):+.2f}%)"


def offset_rows(results: dict) -> list[dict]:
    rows = []
    for case in results:
        if case.held or case.seed is None:
            continue
        try:
            out = waves_of(results, case)["out"]
            static = [static_of(results, case, phase) for phase in (1, 2)]
            chopped = chop.chopped_average(out, case.period, chop.offset_tolerance(case.code), case.settle_periods)
        except chop.ChopError as problem:
            rows.append({"case": case, "failed": str(problem)})
            continue
        rows.append({"case": case, "static": [chop.offset_mv(value, case.code) for value in static],
                     "chopped": chop.offset_mv(chopped, case.code)})
    return rows


def charge_rows(results: dict) -> list[dict]:
    rows = []
    for case in results:
        if case.held or case.difference != 0.0:
            continue
        try:
            waves = waves_of(results, case)
            row = {"case": case}
            for name in ("out", "mirror_input"):
                wave = waves[name]
                average = wave.average(case.settle_periods * case.period, case.stop)
                for phase in (1, 2):
                    charges = [chop.edge_charge(wave, start, average)
                               for to, start in chop.edge_starts(case) if to == phase]
                    row[(name, phase)] = sum(charges) / len(charges)
            first, second = chop.phase_averages(waves["out"], case.period, case.settle_periods, chop.AVERAGE_PERIODS)
            row.update(first=first, second=second, ripple=chop.ripple(first, second, case.period),
                       swing=chop.swing(waves["out"], case.period, case.settle_periods, chop.AVERAGE_PERIODS))
        except chop.ChopError as problem:
            rows.append({"case": case, "failed": str(problem)})
            continue
        rows.append(row)
    return rows


# DOCUMENT

def table(header: list[str], rows: list[list[str]]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def label(case: chop.Case) -> list[str]:
    clock = f"{case.frequency:g}" + ("" if case.step == chop.MAX_STEP else f" ({case.step * 1e6:g} us step)")
    return [case.corner.name, clock, str(case.code)]


def document(results: dict, seconds: dict, stages: list[str], failures: list[str],
             path_offsets: dict[int, float] | None = None, reused: bool = False) -> str:
    gains, offsets, charges = gain_rows(results), offset_rows(results), charge_rows(results)
    text = [f".. Generated by `{COMMAND}` from studies/side_chop.py; do not edit.", "",
            "Chopped sides", "=============", ""]
    text += ["The two splitter sides swap from a clock at three places. The two input currents "
             "(I_cm + dI/2 and I_cm - dI/2, with I_cm of 5 nA) go to sa and sb in phase 1 and to sb and sa in "
             "phase 2. The output drains oa and ob go to the out path and to the mirror's input in phase 1 and "
             "the other way round in phase 2. The two devices of side B's mirror stand-in swap their drains "
             "between the mirror's input and out, with their gates common. Every static error of the swapped "
             "paths then changes sign from one phase to the other and cancels in the average.", "",
             f"Every switch is a kit device of W {chop.SWITCH[0]:g} um and L {chop.SWITCH[1]:g} um, the size of the "
             "splitter's own steering switches. They are pfet_01v8_lvt at the inputs and outputs (bulk at vdd) and "
             "nfet_01v8_lvt at the mirror (bulk at vss). All four terminals of each group sit at one potential "
             "(r1, r4 or the mirror's input), so an off switch has almost no drain-source voltage and leaks little at ff_hot.", "",
             "The phases are make-before-break. Every switched node is fed by a current source (the bench inputs, "
             "the splitter's output drains and the mirror's drains), and a break would leave that source with no "
             "path, so its node would run to a rail and its devices would leave saturation. The incoming phase is "
             f"fully on for {chop.OVERLAP * 1e9:g} ns before the outgoing phase turns off. Each clock edge takes "
             f"{chop.EDGE * 1e9:g} ns and swings from 0 to vdd.", ""]
    text += ["Bench", "-----", "",
             "The testbench is iguana_ladder/benches/side_chop.py. It contains the splitter schematic with both "
             "sides, the twelve swap switches and side B's mirror stand-in (two strings of two nfet_01v8_lvt of "
             "W 0.42 um and L 20 um, common source at 0.2 V). The out path and the mirror's input are held at r4 "
             "by ideal sources that measure their currents, and the second current is copied into the mirror's "
             "input by an ideal current-controlled source. The mirror is diode-connected through its swap switches, "
             "and an ideal follower holds out at the input drain, so both drains sit at one potential (about "
             "0.55 V at code 0 and tt). The side-path bench holds both drains at 0.5 V with an ideal gate "
             "amplifier instead, but in "
             "a transient that loop stopped ngspice with a time step under 1 fs at the string's middle node, at "
             "abstol 1e-16 as well as 1e-17, also with 1 pF on the mirror's input. A diode-connected input is not "
             "the regulated mirror of the design. Nominally it carries a constant current, because the lower input "
             "current goes to the mirror in both phases, but in the mismatch sample its gate settles at every swap. "
             "The input currents, the clock phases, the supply, the bias and the code bits are ideal sources as "
             "well. The current into out is what the out path sources less what the mirror sinks, and the 17 pF "
             "on out is applied by hand from that current.", "",
             f"Every chopped run starts from the operating point of phase 1 (with nodesets from the start table) and "
             f"settles for at least {chop.SETTLE_TIME * 1e3:g} ms and one period (1 period at 20 Hz, 10 at 200 Hz), "
             f"and then {chop.AVERAGE_PERIODS} whole periods are averaged. The options are `{chop.OPTIONS}`, and the "
             f"largest time step is {chop.MAX_STEP * 1e6:g} us. The pulse corners are breakpoints, so "
             "ngspice steps through every edge in fractions of its 100 ns. The deciding case at code 0 is run again "
             f"with a step {chop.MAX_STEP / FINE_STEP:g} times finer as a second simulation of the gain "
             f"error. A gain case whose chopped signal (the difference of its two runs) moves by more than "
             f"{chop.SETTLED * 100:g}% between the last two periods fails as unsettled, and an offset run likewise past {chop.OFFSET_SETTLED:g} mV. "
             "At 200 Hz, isolated periods of a run carry about 0.1 fC more or less at one swap, at the same "
             "periods with and without the signal (a step artefact, we believe), so the gain is taken from the "
             "difference of the two runs period by period. "
             "There is no mismatch except in the sample of seed 22, which has it on every kit device, the "
             "switches included.", "",
             f"The second clock frequency is {FREQUENCIES[1]:g} Hz. The ripple falls as 1/f and the settling loss "
             "rises as f, and at 20 Hz the ripple of a sample with a large side error is tens of mV at code 0, "
             f"so {FREQUENCIES[1]:g} Hz shows whether the gain error still holds where the ripple would be small "
             "enough.", ""]
    text += ["Gain", "----", "",
             "The gain error is (avg(0.5 nA) - avg(0)) / (static(0.5 nA) - static(0)) - 1, where avg is the chopped "
             "current into out over whole periods and static is the current with phase 1 held. The settling time "
             "tau_s is the gain error's equivalent, -error x T / 4. The limit is 0.5% at every corner.", ""]
    rows = []
    for row in gains:
        if "failed" in row:
            rows.append(label(row["case"]) + ["failed", "", "", "", row["failed"]])
        else:
            rows.append(label(row["case"]) + [f"{row['static'] * 1e12:.4f}", f"{row['chopped'] * 1e12:.4f}",
                                              f"{row['error']:+.3f}", f"{row['tau'] * 1e6:.1f}",
                                              "passes" if row["passes"] else "fails"])
    text.append(table(["Corner", "Clock (Hz)", "Code", "Static signal (pA)", "Chopped signal (pA)",
                       "Gain error (%)", "tau_s (us)", "Verdict"], rows) if rows else "No gain case was run.\n")
    passed = {(row["case"].corner.name, row["case"].frequency, row["case"].code, row["case"].step): row["error"]
              for row in gains if "failed" not in row}
    if passed:
        error, key = chop.worst_gain(passed)
        text += ["", f"The largest gain error is {error:+.3f}% ({key[0]}, {key[1]:g} Hz, code {key[2]})."]
        taus = {frequency: -passed[key] / 100 / frequency / 4 for key in passed for frequency in FREQUENCIES
                if key == ("tt", frequency, 0, chop.MAX_STEP)}
        if len(taus) == 2:
            text += [f"At tt and code 0 the equivalent tau_s is {taus[FREQUENCIES[0]] * 1e6:.1f} us at "
                     f"{FREQUENCIES[0]:g} Hz and {taus[FREQUENCIES[1]] * 1e6:.1f} us at {FREQUENCIES[1]:g} Hz, so the "
                     "settling after a swap is not one time constant, and the rule of 4 tau_s / T does not carry "
                     "from one clock frequency to another."]
        fine, coarse = (passed.get(("tt", FREQUENCIES[0], 0, step)) for step in (FINE_STEP, chop.MAX_STEP))
        if fine is not None and coarse is not None:
            text += [f"With the step {chop.MAX_STEP / FINE_STEP:g} times finer, the gain error at tt, 20 Hz "
                     f"and code 0 is {fine:+.3f}% against {coarse:+.3f}%."]
    text += [""]
    text += ["Offset in the mismatch sample", "-----------------------------", "",
             "Seed 22 has a side error of about +30%. The offset is the current into out at dI = 0 referred to the "
             "input, I x D / Gm with the ideal D and Gm of 5 nA/V. What chopping leaves is the part of the "
             "static error that does not change sign with the swap, the mean of the two held phases, and a "
             "chopped offset near that mean shows that the swaps themselves add little.", ""]
    rows = []
    for row in offsets:
        if "failed" in row:
            rows.append(label(row["case"]) + ["failed", "", "", row["failed"]])
        else:
            rows.append(label(row["case"]) + [f"{row['static'][0]:+.2f}", f"{row['static'][1]:+.2f}",
                                              f"{sum(row['static']) / 2:+.3f}", f"{row['chopped']:+.3f}"])
    text.append(table(["Corner", "Clock (Hz)", "Code", "Phase 1 held (mV)", "Phase 2 held (mV)",
                       "Mean of the held phases (mV)", "Chopped (mV)"], rows)
                if rows else "The mismatch sample was not run.\n")
    if path_offsets:
        text += ["", "The side-path bench gives this sample " + " and ".join(
            f"{value:+.2f} mV at code {code}" for code, value in sorted(path_offsets.items()))
            + " at 5 nA (its side A current less its mirror's, referred to the input as here), which phase 1 "
            "held must repeat, because the sample's draws reach the splitter and the mirror in the same order "
            "in both benches. The side-path bench's own offset_mv refers the current to the input through "
            "the mean of the two paths' own ratios instead of the ideal D, which is the input that nulls out when "
            "each side follows its own ratio, so it differs from these figures by the sample's mean side error."]
    text += [""]
    text += ["Switch charge and ripple", "------------------------", "",
             f"The charge of a swap is the integral of the current over {chop.WINDOW * 1e6:g} us from the start of "
             "the swap, less the run's average current over the same time, averaged over the swaps of the averaged "
             "periods. It is taken at out and at the mirror's input (the current that the splitter delivers "
             "through the output swap), at dI = 0. The ripple is the peak-to-peak swing of the 17 pF integrating "
             "the current less its average. It is given from the two phases' average currents, "
             "abs(I1 - I2) / 2 x (T / 2) / C, and from the integral of the whole waveform, spikes included.", ""]
    rows = []
    for row in charges:
        case = row["case"]
        mismatch = "nominal" if case.seed is None else f"seed {case.seed}"
        if "failed" in row:
            rows.append(label(case) + [mismatch, "failed", "", "", "", "", "", "", row["failed"]])
        else:
            rows.append(label(case) + [mismatch] + [f"{row[(name, phase)] * 1e15:+.3f}" for name in ("out", "mirror_input")
                                                    for phase in (2, 1)]
                        + [f"{row['first'] * 1e12:+.4f}", f"{row['second'] * 1e12:+.4f}", f"{row['ripple'] * 1e3:.3f}",
                           f"{row['swing'] * 1e3:.3f}"])
    text.append(table(["Corner", "Clock (Hz)", "Code", "Devices", "Out, to 2 (fC)", "Out, to 1 (fC)",
                       "Mirror input, to 2 (fC)", "Mirror input, to 1 (fC)", "I1 (pA)", "I2 (pA)",
                       "Ripple from I1, I2 (mV)", "Ripple of the waveform (mV)"], rows)
                if rows else "No run at dI = 0 was made.\n")
    text += [""]
    text += hand_ripple(charges)
    text += ["Runs", "----", "", f"Stages run: {', '.join(stages)}. "
             f"Stages not run: {', '.join(stage for stage in STAGES if stage not in stages) or 'none'}."
             + (" This file was written again from the logs and waveforms of earlier runs (with --reuse), and the "
                "wall times are theirs." if reused else ""), ""]
    text.append(table(["Run", "Wall time (s)", "Result"],
                      [[case.name, f"{seconds[case]:.0f}", "failed" if isinstance(results[case], str) else "done"]
                       for case in results]))
    if failures:
        text += ["", "Failures:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(text) + "\n"


def hand_ripple(charges: list[dict]) -> list[str]:
    """The plan's ripple estimate beside the script's, for the mismatch sample at code 0."""
    found = [row for row in charges if "failed" not in row and row["case"].seed is not None and row["case"].code == 0]
    if not found:
        return []
    row = found[0]
    case, first, second = row["case"], row["first"], row["second"]
    half = abs(first - second) / 2
    return [f"By hand for seed 22 at code 0 and {case.frequency:g} Hz, the two phases leave "
            f"{first * 1e12:+.3f} pA and {second * 1e12:+.3f} pA at out, so the square wave is "
            f"{half * 1e12:.3f} pA about its average. Over half a period ({case.period / 2 * 1e3:g} ms) the 17 pF "
            f"moves by {half * 1e12:.3f} pA x {case.period / 2 * 1e3:g} ms / 17 pF = "
            f"{half * case.period / 2 / chop.LOAD * 1e3:.2f} mV peak to peak. "
            f"The plan's estimate e_split x I_cm / D x T / (2 C) with e_split of 13% and I_cm of 5 nA gives "
            f"{0.13 * chop.COMMON / chop.ideal(0) * case.period / 2 / chop.LOAD * 1e3:.1f} mV, and its 6 mV "
            f"follows from I_cm of 2.1 nA.", ""]


def main() -> None:
    parser = argparse.ArgumentParser(description="Chopped side path of the splitter on transistors.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--stages", nargs="+", choices=STAGES, default=list(STAGES))
    parser.add_argument("--reuse", action="store_true", help="read the logs and waveforms of finished runs instead of running")
    arguments = parser.parse_args()
    cases = [case for stage in STAGES if stage in arguments.stages for case in stage_cases(stage)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = list(pool.map(lambda case: run_case(case, arguments.work, arguments.reuse), cases))
    results = {case: result for case, (result, _) in zip(cases, done)}
    seconds = {case: wall for case, (_, wall) in zip(cases, done)}
    failures = [f"{case.name}: {result}" for case, result in results.items() if isinstance(result, str)]
    path_offsets = None
    if "mismatch" in arguments.stages:
        try:
            points = run_points(Run(seed=SAMPLE), arguments.work / "side_path")
            path_offsets = {p.code: chop.offset_mv((p.side_a - p.mirror) * 1e-12, p.code)
                            for p in points if p.current == chop.COMMON}
        except (PathError, spice.SpiceError) as error:
            failures.append(f"side-path bench, seed {SAMPLE}: {error}")
    undecided = [row for row in gain_rows(results) + offset_rows(results) + charge_rows(results) if "failed" in row]
    failures += [f"{row['case'].name}: {row['failed']}" for row in undecided]
    text = document(results, seconds, arguments.stages, failures, path_offsets, arguments.reuse)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text)
    if failures:
        sys.exit(f"{len(failures)} runs or figures failed")


if __name__ == "__main__":
    main()
