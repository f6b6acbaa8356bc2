import argparse
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana_ladder.benches import side_trim as bench  # noqa: E402
from iguana_ladder.blocks.trim import TrimCell  # noqa: E402
from iguana_ladder.sizing.ota import read_tail_current  # noqa: E402

SEEDS = tuple(range(1, 41))
CODES = bench.CODES
SET_TEMP = 27  # C, where the words are found
TEMPERATURES = (0, 27, 85)
LIMIT = 25.0  # mV, the output_offset row
GM_TOLERANCE = 0.01  # of the 27 C Gm, for the scaled tail at 0 and 85 C
SCALE_PASSES = 3
SEARCH_ROUNDS = 4  # neighbour checks a calibration may take
PROBE = 32  # word each way of zero that gives the nominal step at out
COMMAND = "make study-side-trim"


# The trim's reference at 0 and 85 C, as a share of I_ms that follows the tail current; the plan's
# trim follows I_ms alone, and the words are kept from 27 C, where the tail is not scaled.
SOURCES = {"ims": ("I_ms alone, as the plan has it", 0.0),
           "tail": ("a copy of the tail current, which follows vctrl", 1.0),
           "mix": ("half I_ms and half a copy of the tail current", 0.5)}


class StudyError(RuntimeError):
    pass


def reference(scale: float, share: float) -> float:
    """The trim's reference current in A, of which share follows the tail's scale."""
    if not 0 <= share <= 1 or not scale > 0:
        raise StudyError(f"share {share} or scale {scale} is out of range")
    return bench.IMS * (1 - share + share * scale)


# CALIBRATION

def predict_word(offset: float, step: float, full: int) -> int:
    """The word that a measured offset calls for, from the step at out, within full scale."""
    if not step > 0 or not math.isfinite(offset):
        raise StudyError(f"offset {offset} mV or step {step} mV can't give a word")
    return max(-full, min(full, round(-offset / step)))


def least(offsets: dict[int, float]) -> int:
    """The word of least |offset|, the smaller word on a tie."""
    if not offsets or not all(math.isfinite(value) for value in offsets.values()):
        raise StudyError(f"no word can be chosen from {offsets}")
    return min(sorted(offsets), key=lambda word: abs(offsets[word]))


def unchecked(offsets: dict[int, float], full: int) -> list[int]:
    """Neighbours of the best word so far that were not measured; none when the choice is made."""
    best = least(offsets)
    return [word for word in (best - 1, best + 1) if abs(word) <= full and word not in offsets]


def choose_word(offsets: dict[int, float], full: int) -> int:
    """The calibration's word; fails while a neighbour of the best is unmeasured."""
    missing = unchecked(offsets, full)
    if missing:
        raise StudyError(f"words {missing} beside the best were not measured")
    return least(offsets)


# FIGURES

def worst(values: dict, name: str = "residual") -> tuple:
    """The key and value of greatest magnitude; an empty or garbled set fails."""
    if not values:
        raise StudyError(f"no {name} to judge")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} of {key} is {value!r}")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def meets(value: float, limit: float = LIMIT) -> bool:
    if not math.isfinite(value):
        raise StudyError(f"{value} can't be judged")
    return abs(value) <= limit


@dataclass(frozen=True)
class Sample:
    seed: int
    untrimmed: dict[int, float]  # mV at 27 C by code
    words: dict[int, int]
    residual: dict[tuple[int, float], float]  # mV by code and temperature
    step: dict[int, float]  # pA a step of the trim in the bench at 27 C, by code; nan at word 0
    searched: dict[int, dict[int, float]]  # mV at every word measured at 27 C, by code
    slopes: dict = field(default_factory=dict)  # the bench's slopes at 27 C, by code


def check_samples(samples: dict[int, Sample], seeds: tuple[int, ...] = SEEDS) -> None:
    """Every seed present, with every code and temperature figured."""
    missing = [seed for seed in seeds if seed not in samples]
    if missing:
        raise StudyError(f"samples {missing} are missing")
    for seed in seeds:
        sample = samples[seed]
        keys = {(code, temp) for code in CODES for temp in TEMPERATURES}
        if set(sample.residual) != keys or set(sample.words) != set(CODES) or set(sample.untrimmed) != set(CODES):
            raise StudyError(f"sample {seed} lacks a code or a temperature")
        worst(sample.residual, f"sample {seed}'s residual")
        worst(sample.untrimmed, f"sample {seed}'s untrimmed offset")


def worst_by_case(samples: dict[int, Sample]) -> dict[tuple[int, float], tuple[int, float]]:
    """Worst sample and its residual at each code and temperature."""
    check_samples(samples, tuple(sorted(samples)))
    return {(code, temp): worst({seed: sample.residual[(code, temp)] for seed, sample in samples.items()})
            for code in CODES for temp in TEMPERATURES}


# RUNS

@dataclass(frozen=True)
class Setting:
    """The nominal figures that every sample's calibration and runs share."""

    scales: dict[float, float]  # tail scale by temperature
    gm: dict[float, float]  # nA/V, nominal, by temperature
    gm_eff: dict[tuple[int, float], float]  # pA/V, nominal, by code and temperature
    step_mv: dict[int, float]  # mV at out a step of the trim, nominal at 27 C, by code
    step_pa: dict[int, float]  # pA a step into sa, nominal at 27 C
    starts: dict[float, dict[str, float]]  # start values of the OTA and bias by temperature
    side: dict[tuple[int, float], float]  # pA out of side A at word 0, nominal, by code and temperature
    ota: dict[float, float]  # pA out of the OTA's output a at word 0, nominal, by temperature


def nominal(work: Path, log) -> Setting:
    probe = ((0, 0), (15, 0), (0, PROBE), (0, -PROBE), (15, PROBE), (15, -PROBE))
    first = bench.Bench(temp=SET_TEMP, words=probe)
    folder = work / "nominal" / f"{SET_TEMP}C"
    result = timed(log, "nominal 27 C", lambda: bench.run_bench(first, folder))
    starts = {SET_TEMP: bench.read_start_values((folder / "run.log").read_text())}
    gm = {SET_TEMP: result.slopes[0].gm}
    gm_eff = {(code, SET_TEMP): result.slopes[code].gm_eff for code in CODES}
    side = {(code, SET_TEMP): result.point(code, 0).side_a for code in CODES}
    ota = {SET_TEMP: result.point(0, 0).ota_a}
    step_mv, step_pa = {}, {}
    for code in CODES:
        high, low = result.point(code, PROBE), result.point(code, -PROBE)
        step_mv[code] = bench.offset_mv(high.net - low.net, result.slopes[code].gm_eff) / (2 * PROBE)
        step_pa[code] = (high.trim - low.trim) / (2 * PROBE)
    scales = {SET_TEMP: 1.0}
    for temp in TEMPERATURES:
        if temp == SET_TEMP:
            continue
        scale = (temp + 273.15) / (SET_TEMP + 273.15)
        for attempt in range(SCALE_PASSES):
            run = bench.Bench(temp=temp, scale=round(scale, 5))
            folder = work / "nominal" / f"{temp:g}C_pass{attempt}"
            result = timed(log, f"nominal {temp} C, scale {run.scale}", lambda: bench.run_bench(run, folder))
            ratio = result.slopes[0].gm / gm[SET_TEMP]
            if abs(ratio - 1) <= GM_TOLERANCE / 5:
                break
            scale = run.scale / ratio
        if abs(ratio - 1) > GM_TOLERANCE:
            raise StudyError(f"Gm at {temp} C is {ratio:.4f} of 27 C's after {SCALE_PASSES} passes")
        scales[temp], gm[temp] = run.scale, result.slopes[0].gm
        gm_eff.update({(code, temp): result.slopes[code].gm_eff for code in CODES})
        side.update({(code, temp): result.point(code, 0).side_a for code in CODES})
        ota[temp] = result.point(0, 0).ota_a
        starts[temp] = bench.read_start_values((folder / "run.log").read_text())
    return Setting(scales, gm, gm_eff, step_mv, step_pa, starts, side, ota)


def timed(log, label: str, action):
    begin = time.time()
    value = action()
    log(f"{label}: {time.time() - begin:.0f} s")
    return value


def calibrate(seed: int, setting: Setting, work: Path, log) -> Sample:
    full = TrimCell().full_scale
    folder = work / f"seed{seed}"
    start = setting.starts[SET_TEMP]
    rest = bench.Bench(temp=SET_TEMP, seed=seed)
    found = bench.run_bench(rest, folder / "rest", start)
    slopes = found.slopes
    untrimmed = {code: bench.offset_mv(found.point(code, 0).net, slopes[code].gm_eff) for code in CODES}
    zero_trim = {code: found.point(code, 0).trim for code in CODES}

    # measure, compute, check the neighbours
    searched = {code: {0: untrimmed[code]} for code in CODES}
    trims = {code: {} for code in CODES}
    guess = {code: predict_word(untrimmed[code], setting.step_mv[code], full) for code in CODES}
    wanted = {code: [w for w in (guess[code] - 1, guess[code], guess[code] + 1)
                     if abs(w) <= full and w not in searched[code]] for code in CODES}
    for round_ in range(SEARCH_ROUNDS):
        words = tuple((code, word) for code in CODES for word in wanted[code])
        if not words:
            break
        check = bench.Bench(temp=SET_TEMP, seed=seed, words=words, slopes=False)
        result = bench.run_bench(check, folder / f"check{round_}", start)
        for point in result.points:
            searched[point.code][point.word] = bench.offset_mv(point.net, slopes[point.code].gm_eff)
            trims[point.code][point.word] = point.trim
        wanted = {code: unchecked(searched[code], full) for code in CODES}
    words = {code: choose_word(searched[code], full) for code in CODES}
    step = {code: (trims[code][words[code]] - zero_trim[code]) / words[code] if words[code] else math.nan
            for code in CODES}

    residual = {(code, SET_TEMP): searched[code][words[code]] for code in CODES}
    residual.update(over_temperature(seed, words, slopes, setting, work, "ims"))
    log(f"seed {seed}: words {words}, untrimmed " + ", ".join(f"{value:.1f}" for value in untrimmed.values())
        + " mV, residual " + ", ".join(f"{value:.1f}" for value in residual.values()) + " mV")
    return Sample(seed, untrimmed, words, residual, step, searched, slopes)


def over_temperature(seed: int, words: dict[int, int], slopes: dict, setting: Setting, work: Path,
                     source: str) -> dict[tuple[int, float], float]:
    """Residuals at 0 and 85 C with the 27 C words, and the trim drawn from the given source."""
    residual = {}
    for temp in TEMPERATURES:
        if temp == SET_TEMP:
            continue
        scale = setting.scales[temp]
        run = bench.Bench(temp=temp, seed=seed, scale=scale, words=tuple((code, words[code]) for code in CODES),
                          slopes=False, ims=reference(scale, SOURCES[source][1]))
        name = f"t{temp:g}" if source == "ims" else f"t{temp:g}_{source}"
        result = bench.run_bench(run, work / f"seed{seed}" / name, setting.starts[temp])
        for code in CODES:
            gm_eff = slopes[code].gm_eff * setting.gm_eff[(code, temp)] / setting.gm_eff[(code, SET_TEMP)]
            residual[(code, temp)] = bench.offset_mv(result.point(code, words[code]).net, gm_eff)
    return residual


def dac_figures(work: Path) -> dict[float, bench.Scale]:
    cell = TrimCell()
    return {temp: bench.dac_scale(bench.run_dac(cell, temp, work / "dac" / f"{temp:g}C")) for temp in TEMPERATURES}


# DOCUMENT

def table(header: list[str], rows: list[list[str]]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return "\n".join(lines) + "\n"


def drift(samples: dict[int, Sample], temp: float) -> float:
    """Least-squares share of the untrimmed offset by which the residual moves from 27 C to temp."""
    pairs = [(sample.untrimmed[code], sample.residual[(code, temp)] - sample.residual[(code, SET_TEMP)])
             for sample in samples.values() for code in CODES]
    total = sum(untrimmed ** 2 for untrimmed, _ in pairs)
    if not total > 0:
        raise StudyError("no untrimmed offset to refer the drift to")
    return sum(untrimmed * moved for untrimmed, moved in pairs) / total


def worst_attempt(samples: dict[int, Sample], residuals: dict[int, dict]) -> dict[tuple[int, float], tuple[int, float]]:
    """Worst sample at each code and temperature when the trim's source changes over temperature."""
    changed = {seed: Sample(seed, sample.untrimmed, sample.words, {**sample.residual, **residuals[seed]},
                            sample.step, sample.searched) for seed, sample in samples.items()}
    return worst_by_case(changed)


def document(dac: dict[float, bench.Scale], setting: Setting, samples: dict[int, Sample], seeds: tuple[int, ...],
             times: dict[str, float], attempts: dict[str, dict] | None = None, invocation: str = COMMAND) -> str:
    cell = TrimCell()
    nominal_step = cell.step(bench.IMS) * 1e12
    worst_cases = worst_by_case(samples)
    largest_seed, largest = worst({(seed, code): sample.words[code] for seed, sample in samples.items()
                                   for code in CODES}, "word")
    failing = [(code, temp) for (code, temp), (_, value) in worst_cases.items() if not meets(value)]
    steps = [sample.step[code] for sample in samples.values() for code in CODES if math.isfinite(sample.step[code])]
    text = [f".. Generated by `{COMMAND}` from studies/side_trim.py; do not edit.", "",
            "Side trim", "=========", "",
            "The OTA's quiescent sources are removed, so each splitter side carries only the pair's current, and a "
            "signed current trim at side A's input cancels what is left of the side path's offset. The trim is drawn "
            "from I_ms, which the master-slave loop holds while it sets Gm = I_ms / dV_ref, because the error it is "
            "meant to cancel, a threshold mismatch times Gm, stays constant over temperature while vctrl follows "
            "absolute temperature (the third design review, case T6). The words are set per code.", "",
            "Trim DAC", "--------", "",
            f"I_ms feeds a diode of {cell.reference_units} nfet units, and each of the {cell.bits} magnitude bits steers "
            f"2^k like units to the sum or to vdd, so every unit stays saturated. The sign bit sinks the sum from sa, or "
            f"turns it through a 1:1 pfet mirror and sources it into sa. A step is I_ms / {cell.reference_units} "
            f"= {nominal_step:.2f} pA, and full scale is {cell.full_scale} steps.", "",
            table(["Device", "Type", "W / L (um)", "Count"], [
                ["nfet unit (diode and bits)", "nfet_01v8_lvt", f"{cell.unit[0]:g} / {cell.unit[1]:g}",
                 f"{cell.reference_units} + {cell.full_scale}"],
                ["series device on each unit", "nfet_01v8_lvt", f"{cell.cascode[0]:g} / {cell.cascode[1]:g}",
                 f"{cell.reference_units + cell.full_scale}"],
                ["steering and sign switches", "nfet_01v8_lvt", f"{cell.switch[0]:g} / {cell.switch[1]:g}",
                 f"{2 * cell.bits + 2}"],
                ["pfet mirror unit", "pfet_01v8_lvt", f"{cell.mirror[0]:g} / {cell.mirror[1]:g} x {cell.mirror_series}",
                 f"{cell.mirror_units} + {cell.mirror_units}"],
                ["series device under each diode unit", "pfet_01v8_lvt",
                 f"{cell.mirror_cascode[0]:g} / {cell.mirror_cascode[1]:g}", f"{cell.mirror_units}"],
                ["output switch, and park of the mirror's drain", "pfet_01v8_lvt, nfet_01v8_lvt",
                 f"{cell.source_switch[0]:g} / {cell.source_switch[1]:g}, {cell.unit[0]:g} / {cell.unit[1]:g}", "1 + 1"],
                ["inverters", "both", f"{cell.logic[0]:g} / {cell.logic[1]:g}", f"{cell.bits + 1}"],
            ]),
            "The trim alone, nominal at tt and 1.8 V, with I_ms an ideal 0.5 nA and its output held 0.11 V under vdd, "
            "gives the following. The step is the slope of a straight line through all 127 words, and the worst step "
            "is the single step furthest from it.", "",
            table(["Temperature (C)", "Word -63 (pA)", "Word +63 (pA)", "Step (pA)", "Worst step (pA)",
                   "Word 0 (pA)"],
                  [[f"{temp:g}", f"{value.low:.1f}", f"{value.high:.1f}", f"{value.step:.3f}",
                    f"{value.worst_step:.2f}", f"{value.zero:.2f}"] for temp, value in dac.items()]),
            "In the bench the nominal step is " + ", ".join(
                f"{setting.step_pa[code]:.2f} pA and {setting.step_mv[code]:.2f} mV at out at code {code}"
                for code in CODES)
            + (f". Over the samples a step at the chosen word measured {min(steps):.2f} to {max(steps):.2f} pA "
               f"(sigma {statistics.pstdev(steps):.2f} pA, {len(steps)} sample codes with a word other than 0)."
               if steps else "."), "",
            "Testbench", "---------", "",
            "The slave OTA without its quiescent sources drives sa and sb of the splitter from both inputs at "
            f"{bench.COMMON_MODE:g} V. Its bias is that of the OTA testbench, from the tail current of the OTA sizing "
            f"table ({read_tail_current() * 1e9:.3f} nA). The splitter's outputs, side B's mirror stand-in and the "
            "code word are those of the side-path testbench, without its input sources. The trim's output goes into sa.",
            "",
            "The offset is I_net / gm_eff, where I_net is side A's output current less the mirror's with both inputs "
            "equal, and gm_eff is the slope of I_net against the differential input, read from a small signal at "
            f"{bench.FREQUENCY:g} Hz. A positive offset means that out settles above inp. A positive word "
            "sources into sa and raises the offset, so the calibration takes a word of the opposite sign.", "",
            "gm_eff does not move with the trim word (75.8081 and 75.8078 pA/V at code 0, words 0 and 20, nominal), "
            "so each sample reads it once a code at 27 C. At 0 and 85 C the sample's 27 C value is scaled by the "
            "nominal ratio of gm_eff at that temperature to 27 C, which saves two operating points a run. The "
            "small-signal slope was compared with a 10 mV step once, nominal at 27 C (75.3 to 76.2 and 2.63 to 2.70 "
            "pA/V against 75.81 and 2.660 pA/V at codes 0 and 15), and the step's spread comes from the solver's "
            "tolerance on a 27 fA change at code 15.", "",
            "Ideal elements: I_ms, the OTA's tail and replica currents, the replica's level shift and buffers, the "
            "splitter's bias current, the sources that hold its outputs, side B's mirror feed and gate amplifier, "
            "and the bit sources. The bias copies of the OTA carry no mismatch, because they stand in for the "
            "master-slave loop, which holds Gm whatever the slave's devices do. Every other device has its mismatch "
            "on (the OTA, the splitter, side B's mirror stand-in and the trim).", "",
            "Bias over temperature", "---------------------", "",
            "The testbench has no master-slave loop, so the tail and replica currents are scaled at 0 and 85 C until "
            f"the nominal Gm is within {GM_TOLERANCE:.0%} of the 27 C value. I_ms stays at {bench.IMS * 1e9:g} nA.", "",
            table(["Temperature (C)", "Tail scale", "Gm (nA/V)", "Gm / Gm(27 C)", "gm_eff, code 0 (pA/V)",
                   "gm_eff, code 15 (pA/V)"],
                  [[f"{temp:g}", f"{setting.scales[temp]:.4f}", f"{setting.gm[temp]:.4f}",
                    f"{setting.gm[temp] / setting.gm[SET_TEMP]:.4f}", f"{setting.gm_eff[(0, temp)]:.3f}",
                    f"{setting.gm_eff[(15, temp)]:.4f}"] for temp in TEMPERATURES]),
            "Calibration", "-----------", "",
            "At 27 C each sample's offset is measured at word 0, the word that cancels it is computed from the nominal "
            "step at out, and that word and its neighbours are measured, until the word of least offset has both "
            "neighbours measured. The words are kept, and the same sample runs again at 0 and 85 C (tt, 1.8 V).", "",
            "Results", "-------", "",
            f"{len(samples)} of the {len(seeds)} planned samples ran (seeds "
            f"{', '.join(str(seed) for seed in sorted(samples))}), with mismatch at tt.", "",
            table(["Code", "Temperature (C)", "Worst residual (mV)", "Sample", "Within 25 mV"],
                  [[f"{code}", f"{temp:g}", f"{value:+.2f}", f"{seed}", "yes" if meets(value) else "no"]
                   for (code, temp), (seed, value) in worst_cases.items()]),
            f"The largest word is {largest:+d} (sample {largest_seed[0]}, code {largest_seed[1]}), "
            f"{abs(largest) / cell.full_scale:.0%} of full scale.",
            "", (f"All {len(samples)} samples that ran meet the 25 mV row at both codes and all three temperatures."
                 if not failing else "The 25 mV row is missed at " + ", ".join(
                     f"code {code}, {temp:g} C" for code, temp in failing) + "."), "",
            "From 27 C the residual moves by " + " and ".join(
                f"{drift(samples, temp):+.1%} of the untrimmed offset at {temp:g} C" for temp in TEMPERATURES
                if temp != SET_TEMP) + " (a least-squares fit over the samples and both codes). A trim that cancels "
            "an error constant over temperature would leave no such share.", "",
            "Nominally, from 27 to 85 C the OTA's output rises by "
            f"{setting.ota[85] / setting.ota[SET_TEMP] - 1:+.1%}, with the tail, while side A's output rises by "
            + " and ".join(f"{setting.side[(code, 85)] / setting.side[(code, SET_TEMP)] - 1:+.1%} at code {code}"
                           for code in CODES)
            + " and gm_eff stays within "
            + f"{max(abs(setting.gm_eff[(code, 85)] / setting.gm_eff[(code, SET_TEMP)] - 1) for code in CODES):.1%}. "
            "The rest of each side's output at 85 C is therefore not divided from the OTA's current, and any "
            "difference of that current between the sides is an error that a trim set at 27 C does not follow.", "",
            table(["Sample", "Code", "Untrimmed (mV)", "Word", "0 C (mV)", "27 C (mV)", "85 C (mV)"],
                  [[f"{seed}", f"{code}", f"{sample.untrimmed[code]:+.1f}", f"{sample.words[code]:+d}",
                    *[f"{sample.residual[(code, temp)]:+.2f}" for temp in TEMPERATURES]]
                   for seed, sample in sorted(samples.items()) for code in CODES]),
            *attempt_lines(samples, attempts or {}),
            "Runs", "----", "",
            f"The figures come from `{invocation}`, the `{COMMAND}` target's command with the seeds that ran, one "
            "ngspice thread a run. Only tt at 1.8 V was run, so ss_cold "
            "and ff_hot are not covered here."
            + ("" if len(samples) == len(seeds) else
               f" Seeds {', '.join(str(seed) for seed in seeds if seed not in samples)} were not run, because the "
               "study was stopped for time; the script reuses every run folder whose log parses, so a second run "
               "adds only the missing samples."), "",
            "Wall times are those of the last invocation, which reused run folders, beside the time that "
            "each run folder took when it was made (two or four runs at a time on a shared machine).", "",
            table(["Step", "Time (s)"], [[name, f"{value:.0f}"] for name, value in times.items()]),
            ]
    return "\n".join(text)


def attempt_lines(samples: dict[int, Sample], attempts: dict[str, dict]) -> list[str]:
    if not attempts:
        return []
    seeds = sorted(next(iter(attempts.values())))
    if any(sorted(residuals) != seeds for residuals in attempts.values()):
        raise StudyError("the attempts ran different samples")
    tried = {seed: samples[seed] for seed in seeds}
    rows = []
    for source in ["ims", *attempts]:
        cases = worst_by_case(tried) if source == "ims" else worst_attempt(tried, attempts[source])
        rows.append([SOURCES[source][0], *[f"{cases[(code, temp)][1]:+.2f} ({cases[(code, temp)][0]})"
                                           for code in CODES for temp in TEMPERATURES if temp != SET_TEMP]])
    return ["Trim source over temperature", "----------------------------", "",
            "The words found at 27 C were kept, and the trim's reference was changed at 0 and 85 C only, where the "
            "tail is scaled. A reference that follows the tail current stands for a trim drawn from vctrl through a "
            "copy of the tail. Each cell gives the worst residual in mV over the samples tried (seeds "
            f"{', '.join(map(str, seeds))}), with its sample.", "",
            table(["Trim source", *[f"Code {code}, {temp:g} C" for code in CODES for temp in TEMPERATURES
                                    if temp != SET_TEMP]], rows)]


def run_seconds(folder: Path) -> float:
    """ngspice time of every run under a folder, from its deck's and its log's times of writing."""
    total = 0.0
    for log in folder.rglob("run.log"):
        deck = log.with_name("run.sp")
        if not deck.is_file():
            raise StudyError(f"{log} has no deck beside it")
        total += log.stat().st_mtime - deck.stat().st_mtime
    return total


def main() -> None:
    parser = argparse.ArgumentParser(description="Trim of the side path over mismatch and temperature.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS))
    parser.add_argument("--attempts", nargs="*", default=[], choices=[name for name in SOURCES if name != "ims"],
                        help="trim sources to try at 0 and 85 C with the 27 C words")
    parser.add_argument("--attempt-seeds", type=int, nargs="*", default=[], help="samples for the attempts, all when none")
    arguments = parser.parse_args()
    arguments.work.mkdir(parents=True, exist_ok=True)
    journal = arguments.work / "study.log"

    def log(line: str) -> None:
        print(line, flush=True)
        with journal.open("a") as handle:
            handle.write(line + "\n")

    times = {}
    begin = time.time()
    dac = dac_figures(arguments.work)
    times["trim alone, three temperatures"] = time.time() - begin
    begin = time.time()
    setting = nominal(arguments.work, log)
    times["nominal runs and bias scaling"] = time.time() - begin
    begin = time.time()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = list(pool.map(lambda seed: calibrate(seed, setting, arguments.work, log), arguments.seeds))
    times[f"{len(done)} samples, {arguments.jobs} at a time"] = time.time() - begin
    samples = {sample.seed: sample for sample in done}
    attempts = {}
    tried = [samples[seed] for seed in (arguments.attempt_seeds or sorted(samples))]
    for source in arguments.attempts:
        begin = time.time()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = list(pool.map(lambda sample: over_temperature(sample.seed, sample.words, sample.slopes, setting,
                                                                  arguments.work, source), tried))
        attempts[source] = {sample.seed: residual for sample, residual in zip(tried, found)}
        times[f"{len(tried)} samples at 0 and 85 C, trim from {SOURCES[source][0]}"] = time.time() - begin
    times["nominal runs, ngspice time of their first run"] = run_seconds(arguments.work / "nominal")
    spent = [run_seconds(arguments.work / f"seed{seed}") for seed in samples]
    times["one sample, ngspice time of its first runs (mean)"] = statistics.mean(spent)
    times["one sample, longest"] = max(spent)
    invocation = " ".join(["python", "studies/side_trim.py", *sys.argv[1:]])
    text = document(dac, setting, samples, SEEDS, times, attempts, invocation)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
