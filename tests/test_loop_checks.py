import cmath
import dataclasses
import math
from pathlib import Path

import pytest

from iguana_ladder import spice
from iguana_ladder.benches import loop_checks, loop_margin, loop_startup
from iguana_ladder.benches.loop_checks import (PRODUCT, LoopError, MarginRow, Margins, NeverSettled, OutOfRange,
                                               StartRow)
from iguana_ladder.blocks.integrator import IntegratorCell

CASES = Path(__file__).resolve().parent / "cases"


def two_poles(gain: float, first: float, second: float, points: int = 100) -> list[tuple[float, complex]]:
    frequencies = [10 ** (k / points) for k in range(-2 * points, 6 * points)]
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def write_sweep(path: Path, curve: list[tuple[float, complex]], header: str = "frequency gain gain") -> Path:
    lines = [header] + [f"{f:.10e} {t.real:.10e} {t.imag:.10e}" for f, t in curve]
    path.write_text("\n".join(lines) + "\n")
    return path


def row(corner: str, loop: str, margin: float | None, cell: str = PRODUCT) -> MarginRow:
    found = None if margin is None else Margins(100.0, 100.0, margin, 20.0)
    return MarginRow(cell, corner, loop, found, found, 100.0 if margin is not None else 1e-5, 10.0)


def start(corner: str, inp: float, vctrl: float | None, vg: float | None) -> StartRow:
    return StartRow(corner, inp, {"vctrl": 1.4, "vg": 0.4}, {"vctrl": 1.4001, "vg": 0.3999}, {"vctrl": vctrl, "vg": vg},
                    1e-4, 0.1, 500, 20.0, 300.0)


# MARGINS

def test_two_pole_loop_by_hand():
    # A0 1000, poles at 1 Hz and 1 kHz: |T| = 1 where f^2 (1 + f^2 / 1e6) = 1e6, so f^2 is
    # 1e6 (sqrt 5 - 1) / 2 and f = 786.2 Hz, and the margin is 180 - atan(786.2) - atan(0.7862) =
    # 51.9 deg. Two poles never reach -180 deg.
    unity = math.sqrt(1e6 * (math.sqrt(5) - 1) / 2)
    found = loop_checks.margins(two_poles(1000, 1, 1000))
    assert found.unity_hz == pytest.approx(unity, rel=1e-3)
    assert found.margin_deg == pytest.approx(180 - math.degrees(math.atan(unity) + math.atan(unity / 1000)), abs=0.02)
    assert found.gain_margin_db is None
    assert found.dc_gain == pytest.approx(1000, rel=1e-4)


def test_three_pole_loop_by_hand():
    # T = 4 / (1 + jf)^3: the phase is -180 deg at f = sqrt 3, where |T| = 4 / 8, a gain margin of
    # 6.02 dB. |T| = 1 where 1 + f^2 = 4^(2/3), f = 1.2328 Hz, and the margin is 180 - 3 atan(1.2328).
    frequencies = [10 ** (k / 200) for k in range(-400, 400)]
    found = loop_checks.margins([(f, 4 / (1 + 1j * f) ** 3) for f in frequencies])
    assert found.unity_hz == pytest.approx(1.2328, rel=1e-3)
    assert found.margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(1.2328)), abs=0.1)
    assert found.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("margin", [44.9, 45.1])
def test_integrator_with_a_pole_by_hand(margin):
    # T = 1 / (jf (1 + jf / p)) has |T| = 1 at f_u with f_u^2 (1 + x^2) = 1, x = f_u / p, and a
    # margin of 90 - atan(x) deg
    x = math.tan(math.radians(90 - margin))
    unity = 1 / math.sqrt(1 + x * x)
    pole = unity / x
    frequencies = [10 ** (k / 100) for k in range(-300, 300)]
    found = loop_checks.margins([(f, 1 / (1j * f * (1 + 1j * f / pole))) for f in frequencies])
    assert found.unity_hz == pytest.approx(unity, rel=1e-3)
    assert found.margin_deg == pytest.approx(margin, abs=0.02)
    assert loop_checks.passes(found.margin_deg) is (margin > 45)


@pytest.mark.parametrize("margin, misses", [(44.9, 1), (45.0, 0), (45.1, 0)])
def test_margin_just_under_the_requirement_fails(margin, misses):
    assert loop_checks.passes(margin) is (misses == 0)
    assert len(loop_checks.margin_misses([row("tt", "vctrl", margin)])) == misses


def test_out_of_range_is_a_miss_unless_free():
    assert loop_checks.margin_misses([row("ff_hot", "vg", None)], free=(("ff_hot", "vg"),)) == []
    assert loop_checks.margin_misses([row("tt", "vg", None)], free=(("ff_hot", "vg"),))
    assert loop_checks.margin_misses([row("ff_hot", "vctrl", None)], free=(("ff_hot", "vg"),))


@pytest.mark.parametrize("gain, out", [(0.99, True), (1.01, False)])
def test_a_loop_under_unity_at_the_lowest_frequency_is_out_of_range(gain, out):
    curve = two_poles(gain, 10, 1e4)
    if out:
        with pytest.raises(OutOfRange):
            loop_checks.margins(curve)
    else:
        assert loop_checks.margins(curve).unity_hz > 0


def test_a_loop_that_never_falls_through_unity_fails():
    with pytest.raises(LoopError, match="never falls"):
        loop_checks.margins([(10 ** (k / 10), 100 + 0j) for k in range(20)])


def test_a_phase_a_turn_away_counts_as_the_same_phase():
    # the phase rises from 170 to 280 deg while the gain falls from 100 to 0.01; at unity it is
    # 225 deg, which is -135 deg, a margin of 45 deg
    frequencies = [10 ** (k / 100) for k in range(401)]
    curve = [(f, 100 * 10 ** (-k / 100) * cmath.exp(1j * math.radians(170 + 110 * k / 400)))
             for k, f in enumerate(frequencies)]
    found = loop_checks.margins(curve)
    assert found.unity_hz == pytest.approx(100, rel=1e-3)
    assert found.margin_deg == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt"),
                                   ("ss_cold", "tt", "ff_hot")])
def test_least_margin_in_any_order(order):
    values = {"tt": 76.5, "ss_cold": 56.3, "ff_hot": 74.9}
    assert loop_checks.least({corner: values[corner] for corner in order}) == ("ss_cold", 56.3)
    with pytest.raises(LoopError):
        loop_checks.least({})


def test_double_injection_by_hand():
    # Middlebrook: T_v = T (1 + Zs / Zl) + Zs / Zl and T_i = T (1 + Zl / Zs) + Zl / Zs
    truth = two_poles(300, 0.5, 2000, points=10)
    voltage, current = [], []
    for k, (f, gain) in enumerate(truth):
        ratio = complex(0.02 * (k + 1), 0.3 * math.sin(k))
        voltage.append((f, gain * (1 + ratio) + ratio))
        current.append((f, gain * (1 + 1 / ratio) + 1 / ratio))
    for (_, found), (_, expected) in zip(loop_checks.combined(voltage, current), truth):
        assert cmath.isclose(found, expected, rel_tol=1e-9)
    with pytest.raises(LoopError):
        loop_checks.combined(voltage, current[1:] + current[:1])


# SWEEP FILES

def test_sweep_round_trip(tmp_path):
    curve = two_poles(1000, 1, 1000, points=5)
    read = loop_checks.read_sweep(write_sweep(tmp_path / "vctrl_voltage.txt", curve))
    assert [f for f, _ in read] == pytest.approx([f for f, _ in curve])
    assert all(cmath.isclose(a, b, rel_tol=1e-9) for (_, a), (_, b) in zip(read, curve))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(LoopError, match="does not exist"):
        loop_checks.read_sweep(tmp_path / "vctrl_voltage.txt")


@pytest.mark.parametrize("change", ["header", "word", "nan", "short", "falling", "two points"])
def test_garbled_sweep_fails(tmp_path, change):
    curve = two_poles(1000, 1, 1000, points=2)
    header = "frequency loop loop" if change == "header" else "frequency gain gain"
    path = write_sweep(tmp_path / "sweep.txt", curve[:2] if change == "two points" else curve, header)
    extra = {"word": "1e9 0.5 x", "nan": "1e9 nan 0", "short": "1e9 0.5", "falling": "1 0.5 0.1"}
    if change in extra:
        path.write_text(path.read_text() + extra[change] + "\n")
    with pytest.raises(LoopError):
        loop_checks.read_sweep(path)


# MARGIN RECORD

def margin_rows() -> list[MarginRow]:
    rows = [row(corner, loop, 60.0) for corner in loop_checks.CORNERS for loop in loop_checks.LOOPS]
    return rows + [row("tt", "vg", 61.5, cell="servo_tail_units=1")]


def test_margin_record_round_trip(tmp_path):
    path = tmp_path / "margins.csv"
    loop_checks.write_margins(margin_rows(), path)
    found = loop_checks.read_margins(path)
    assert found[PRODUCT, "tt", "vctrl"].margins.margin_deg == 60.0
    assert found["servo_tail_units=1", "tt", "vg"].margins.margin_deg == 61.5


def test_missing_margin_record_fails(tmp_path):
    with pytest.raises(LoopError, match="does not exist"):
        loop_checks.read_margins(tmp_path / "margins.csv")


@pytest.mark.parametrize("change", ["drop", "repeat", "garble", "corner", "range"])
def test_bad_margin_record_fails(tmp_path, change):
    path = tmp_path / "margins.csv"
    loop_checks.write_margins(margin_rows(), path)
    lines = path.read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(PRODUCT))
    if change == "drop":
        del lines[first]
    elif change == "repeat":
        lines.append(lines[first])
    elif change == "garble":
        lines[first] = lines[first].replace("60", "6O", 1)
    elif change == "corner":
        lines[first] = lines[first].replace(",tt,", ",sf_cold,", 1)
    else:
        fields = lines[first].split(",")
        fields[3] = "0.5"  # a gain under unity with figures
        lines[first] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        loop_checks.read_margins(path)


# HAND ESTIMATE

def test_thermal_voltage():
    assert loop_checks.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


@pytest.mark.parametrize("ratio, verdict", [(1.99, ""), (2.01, "simulated higher"), (1 / 1.99, ""),
                                            (1 / 2.01, "hand estimate higher")])
def test_against_hand_just_past_the_factor(ratio, verdict):
    assert loop_checks.against_hand(ratio * 100.0, 100.0) == verdict


def test_hand_estimate_by_hand():
    # 0.45 nA / (1.3 x 25.9 mV) = 13.4 nS on 4 x 20 um x 20 um x 8.4 fF/um2 = 13.4 pF is 158.5 Hz
    assert loop_checks.hand_unity(27, (20.0, 20.0), 4) == pytest.approx(158.5, rel=1e-3)


def test_unity_gain_frequency_against_hand():
    bias = IntegratorCell().bias
    record = loop_checks.read_margins(CASES / "loop_margin.csv")
    for corner in spice.CORNERS:
        hand = loop_checks.hand_unity(corner.temp, bias.loop_cap, bias.loop_caps)
        simulated = record[PRODUCT, corner.name, "vctrl"].margins.unity_hz
        message = f"{corner.name}: {simulated:.4g} Hz simulated, {hand:.4g} Hz by hand"
        assert loop_checks.against_hand(simulated, hand) == "", message


def test_recorded_loops_meet_the_requirement():
    record = loop_checks.read_margins(CASES / "loop_margin.csv")
    assert loop_checks.margin_misses([row for (cell, _, _), row in record.items() if cell == PRODUCT]) == []


# START-UP

def trace(path: Path, times: list[float], vctrl: list[float], vg: list[float]) -> Path:
    lines = ["time v(xdut.vctrl) v(xdut.vg)"] + [f"{t:.10e} {a:.10e} {b:.10e}" for t, a, b in zip(times, vctrl, vg)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_of_an_exponential_by_hand():
    # 0.1 V away decaying with 1 ms enters a 1 mV band at ln(100) ms = 4.605 ms
    times = [k * 1e-5 for k in range(5001)]
    values = [1.4 - 0.1 * math.exp(-t / 1e-3) for t in times]
    assert loop_checks.settling_time(times, values, 1.4) == pytest.approx(math.log(100) * 1e-3, rel=1e-3)


def test_a_start_up_that_never_settles_fails():
    times = [k * 1e-4 for k in range(1001)]
    with pytest.raises(NeverSettled):
        loop_checks.settling_time(times, [1.4 - 0.0011] * len(times), 1.4)


@pytest.mark.parametrize("entry, settles", [(0.79, True), (0.81, False)])
def test_settling_must_hold_for_the_last_fifth(entry, settles):
    times = [k * 1e-3 for k in range(1001)]
    values = [0.5 if t < entry else 0.4 for t in times]
    if settles:
        assert loop_checks.settling_time(times, values, 0.4) < 0.8
    else:
        with pytest.raises(NeverSettled):
            loop_checks.settling_time(times, values, 0.4)


def test_trace_round_trip_and_faults(tmp_path):
    times, vctrl, vg = [0.0, 1e-3, 2e-3], [1.8, 1.5, 1.44], [0.0, 0.3, 0.46]
    read_times, lines = loop_checks.read_trace(trace(tmp_path / "start.txt", times, vctrl, vg))
    assert read_times == times and lines == {"vctrl": vctrl, "vg": vg}
    with pytest.raises(LoopError, match="does not exist"):
        loop_checks.read_trace(tmp_path / "none.txt")
    path = trace(tmp_path / "bad.txt", times, vctrl, vg)
    path.write_text(path.read_text() + "3e-3 1.44 x\n")
    with pytest.raises(LoopError):
        loop_checks.read_trace(path)
    with pytest.raises(LoopError):
        loop_checks.read_trace(trace(tmp_path / "late.txt", [1e-6, 1e-3, 2e-3], vctrl, vg))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_slowest_start_in_any_order(order):
    rows = [start("tt", 0.8, 0.010, 0.012), start("ss_cold", 0.8, 0.020, 0.015), start("ff_hot", 0.8, 0.005, 0.004)]
    assert loop_checks.slowest([rows[k] for k in order]).corner == "ss_cold"
    never = start("ff_hot", 1.0, 0.001, None)
    assert loop_checks.slowest([rows[k] for k in order] + [never]) is never
    assert loop_checks.slowest([never] + [rows[k] for k in order]) is never
    with pytest.raises(LoopError):
        loop_checks.slowest([])


def test_start_record_round_trip_and_misses(tmp_path):
    rows = [start("tt", 0.8, 0.010, 0.012), start("ss_cold", 0.6, None, 0.015)]
    path = tmp_path / "starts.csv"
    loop_checks.write_starts(rows, path)
    found = loop_checks.read_starts(path)
    assert found == rows
    assert loop_checks.start_misses(found) == ["vctrl never settles at ss_cold with inp at 0.6 V"]
    assert loop_checks.start_misses(found[:1]) == []


@pytest.mark.parametrize("change", ["missing", "empty", "garble", "repeat"])
def test_bad_start_record_fails(tmp_path, change):
    path = tmp_path / "starts.csv"
    if change != "missing":
        loop_checks.write_starts([start("tt", 0.8, 0.010, 0.012)], path)
        lines = path.read_text().splitlines()
        if change == "empty":
            lines = lines[:-1]
        elif change == "garble":
            lines[-1] = lines[-1].replace("0.01", "soon", 1)
        else:
            lines.append(lines[-1])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        loop_checks.read_starts(path)


def test_max_step_from_the_unity_gain_frequency():
    assert loop_startup.max_step(100.0) == pytest.approx(1 / (2 * math.pi * 100 * 10))
    with pytest.raises(LoopError):
        loop_startup.max_step(0.0)


def test_recorded_start_ups_settle():
    rows = loop_checks.read_starts(CASES / "loop_startup.csv")
    assert {(row.corner, row.inp) for row in rows} == {(corner, inp) for corner in loop_checks.CORNERS
                                                       for inp in loop_checks.START_INPUTS}
    assert loop_checks.start_misses(rows) == []


# OPERATING POINTS

LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
{end}
vctrl = 1.8355
"""


@pytest.mark.parametrize("end, fails", [
    ("Note: True gmin stepping completed", False),
    ("Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
     "Note: Transient op started\nNote: Transient op finished successfully", True),
])
def test_an_operating_point_from_the_transient_fallback_fails(tmp_path, end, fails):
    path = tmp_path / "op.log"
    path.write_text(LOG.format(end=end))
    if fails:
        with pytest.raises(LoopError, match="no operating point"):
            loop_checks.check_log(path)
    else:
        loop_checks.check_log(path)
    with pytest.raises(LoopError, match="does not exist"):
        loop_checks.check_log(tmp_path / "none.log")


# NETLIST

def test_probed_netlist_breaks_only_the_loops():
    cell = IntegratorCell()
    product, text = cell.spice(), loop_margin.probed(cell)
    assert "VINJ" not in product
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["XDRIVE"][2] == "ka_vctrl"
    assert lines["VINJ_vctrl_ka"][1:3] == ["ka_vctrl", "ka"]
    servo = [name for name in lines if name.startswith(("XLXA", "XLXB"))]
    assert len(servo) == 2 * cell.bias.servo_ratio
    assert all(lines[name][2] in ("xa_vg", "xb_vg") for name in servo)
    assert len(text.splitlines()) == len(product.splitlines()) + 6


class MovedGate(IntegratorCell):
    def spice(self) -> str:
        return super().spice().replace("XDRIVE vctrl ka ", "XDRIVE vctrl kb ")


def test_probing_fails_on_a_gate_elsewhere():
    with pytest.raises(LoopError, match="XDRIVE"):
        loop_margin.probed(MovedGate())


def test_fixes_name_fields_of_the_bias_cell():
    bias = IntegratorCell().bias
    for fixes in loop_margin.FIXES.values():
        for field, value in fixes:
            assert hasattr(bias, field)
            dataclasses.replace(bias, **{field: value})


def test_corners_are_the_sign_off_corners():
    assert loop_checks.CORNERS == tuple(corner.name for corner in spice.CORNERS) == ("tt", "ss_cold", "ff_hot")


# DOCUMENT

def test_document_from_the_records(tmp_path):
    out = tmp_path / "loop_checks.rst"
    loop_checks.write_document(CASES / "loop_margin.csv", out, CASES / "loop_startup.csv")
    lines = out.read_text().splitlines()
    assert lines[0].startswith(".. Generated by `make check-loop-margin` and `make check-loop-startup`")
    for title in ("Loop gain", "Hand estimate", "Start-up"):
        assert title in lines
    assert "has not been run" not in out.read_text()


def test_document_without_a_start_up_record_says_so(tmp_path):
    margins = tmp_path / "margins.csv"
    loop_checks.write_margins(margin_rows(), margins)
    out = tmp_path / "loop_checks.rst"
    loop_checks.write_document(margins, out, tmp_path / "none.csv")
    assert "The start-up check has not been run" in out.read_text()
