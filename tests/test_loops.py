import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import splitter_loops as loops  # noqa: E402

from iguana_ladder.blocks.splitter import SplitterCell  # noqa: E402


def two_poles(gain: float, first: float, second: float, points: int = 100) -> list[tuple[float, complex]]:
    frequencies = [10 ** (k / points) for k in range(-2 * points, 6 * points)]
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def write_curve(path: Path, curve: list[tuple[float, complex]]) -> Path:
    # as wrdata writes it: the returned signal is -T times an injected signal of one
    lines = [f"{f:.8e} {-t.real:.8e} {-t.imag:.8e} {f:.8e} 1 0" for f, t in curve]
    path.write_text("\n".join(lines) + "\n")
    return path


# MARGINS

def test_two_pole_loop_by_hand():
    # A0 1000, poles at 1 Hz and 1 kHz: |T| = 1 where f^2 (1 + f^2 / 1e6) = 1e6, so f = 786.2 Hz
    # and the phase margin is 180 - atan(786.2) - atan(0.7862) = 51.8 deg. The closed loop is of
    # second order with zeta = 1001 / (2 sqrt(1001 x 1000)) = 0.50025, which peaks by
    # 1 / (2 zeta sqrt(1 - zeta^2)) x 1000 / 1001, or 1.239 dB.
    found = loops.margins(two_poles(1000, 1, 1000))
    assert found["unity_hz"] == pytest.approx(786.2, rel=2e-3)
    assert found["margin_deg"] == pytest.approx(51.8, abs=0.2)
    assert found["peaking_db"] == pytest.approx(1.239, abs=0.01)
    assert found["dc_db"] == pytest.approx(60, abs=0.01)


def test_margin_falls_as_the_second_pole_comes_in():
    near = loops.margins(two_poles(1000, 1, 100))
    far = loops.margins(two_poles(1000, 1, 10000))
    assert near["margin_deg"] < 51.8 < far["margin_deg"]
    assert near["peaking_db"] > 1.239 > far["peaking_db"]


def test_phase_is_unwrapped_past_minus_180():
    # three poles take the phase past -180 before the gain falls through unity
    frequencies = [10 ** (k / 50) for k in range(-100, 300)]
    curve = [(f, 100 / (1 + 1j * f / 10) ** 3) for f in frequencies]
    found = loops.margins(curve)
    assert found["margin_deg"] < 0
    assert found["margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1))),
                                                abs=0.5)


def test_a_phase_a_turn_up_counts_a_turn_down():
    # the phase rises from 170 to 280 deg while the gain falls from 100 to 0.01; at unity (point
    # 200 of 400) it is 225.1 deg, which is -134.9 deg, so the margin is 45.1 deg
    frequencies = [10 ** (k / 100) for k in range(400)]
    curve = [(f, 100 * 10 ** (-k / 100) * cmath.exp(1j * math.radians(170 + 110 * k / 399)))
             for k, f in enumerate(frequencies)]
    found = loops.margins(curve)
    assert found["unity_hz"] == pytest.approx(100, rel=0.01)
    assert found["margin_deg"] == pytest.approx(170 + 110 * 200 / 399 - 180, abs=0.5)


@pytest.mark.parametrize("gain, fails", [(0.99, True), (1.01, False)])
def test_a_loop_that_starts_under_unity_fails(gain, fails):
    curve = two_poles(gain, 10, 1e4)
    if fails:
        with pytest.raises(loops.LoopError, match="under unity"):
            loops.margins(curve)
    else:
        assert loops.margins(curve)["unity_hz"] > 0


def test_a_loop_that_never_falls_through_unity_fails():
    frequencies = [10 ** (k / 10) for k in range(20)]
    with pytest.raises(loops.LoopError, match="never falls"):
        loops.margins([(f, 100 + 0j) for f in frequencies])


def test_frequencies_must_rise():
    curve = two_poles(1000, 1, 1000)
    with pytest.raises(loops.LoopError, match="rise"):
        loops.margins(curve[:10] + curve[9:])


def test_worst_in_either_order():
    a = {"margin_deg": 40.0, "peaking_db": 1.0}
    b = {"margin_deg": 60.0, "peaking_db": 3.0}
    for results in ({"a": a, "b": b}, {"b": b, "a": a}):
        assert loops.worst(results) == {"margin_deg": (40.0, "a"), "peaking_db": (3.0, "b")}
    with pytest.raises(loops.LoopError):
        loops.worst({})


# CURVE FILES

def test_curve_round_trip(tmp_path):
    curve = two_poles(1000, 1, 1000, points=10)
    read = loops.read_curve(write_curve(tmp_path / "loop.txt", curve))
    assert len(read) == len(curve)
    assert all(cmath.isclose(a[1], b[1], rel_tol=1e-6) for a, b in zip(read, curve))


def test_missing_curve_fails(tmp_path):
    with pytest.raises(loops.LoopError, match="does not exist"):
        loops.read_curve(tmp_path / "nothing.txt")


@pytest.mark.parametrize("line", ["1.0 0.5 0.1 1.0 1", "1.0 0.5 x 1.0 1 0", "1.0 nan 0 1.0 1 0",
                                  "1.0 0.5 0.1 1.0 0 0"])
def test_garbled_curve_fails(tmp_path, line):
    path = write_curve(tmp_path / "loop.txt", two_poles(1000, 1, 1000, points=2))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(loops.LoopError):
        loops.read_curve(path)


# PROBED NETLIST

def test_probe_breaks_each_loop_once():
    probed = loops.probe_side(SplitterCell().spice(), 1e-13)
    assert probed.startswith(".subckt splitter_side_probe ") and probed.endswith(".ends splitter_side_probe")
    for name, (instance, node) in loops.LOOPS.items():
        line = next(line for line in probed.splitlines() if line.split()[0] == instance)
        assert line.split()[2] == f"{node}_{name}"
        assert f"VINJ_{name} {node}_{name} {node} 0 ac 0" in probed
    assert probed.count("\nCW_") == len(loops.WIRED)


def test_probe_fails_on_a_changed_cell():
    text = SplitterCell().spice().replace("XHOLD2 n2 dis2", "XHOLD2 n2 other")
    with pytest.raises(loops.LoopError, match="XHOLD2 senses other"):
        loops.probe_side(text, 1e-13)
    with pytest.raises(loops.LoopError, match="XSERVO3"):
        loops.probe_side(SplitterCell().spice().replace("XSERVO3 ", "XSERVO9 "), 1e-13)
