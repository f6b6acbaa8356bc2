import re
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from iguana_ladder import spice
from iguana_ladder.benches import division as bench
from iguana_ladder.benches.division import (CURRENTS, START_NODES, FigureError, StartError, code_bit, division_deck,
                                            error_expression, side_offset_expression)
from iguana_ladder.blocks.ptat import resistor_length
from iguana_ladder.blocks.splitter import SplitterCell
from iguana_ladder.sizing.division import SPLITTER, TABLE, TableError, read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "division.sp"
BASELINE = ROOT / "tests" / "cases" / "division_baseline.csv"
AGREEMENT = 0.02  # percentage points between the bench and its recorded figures


# DIVISION TABLE

def test_table_is_the_sizing_codes():
    assert read_table() == SPLITTER.table()


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        read_table(tmp_path / "nokit.csv")


@pytest.mark.parametrize("old, new", [
    (r"^5,1360/7,", "5,1360/x,"),
    (r"^5,1360/7,.*\n", ""),
    (r"^(5,1360/7,.*\n)", r"\1\1"),
    (r"^5,1360/7,", "5,1/2,"),
    (r"^5,1360/7,", "5,1360/0,"),
])
def test_garbled_table_fails(tmp_path, old, new):
    garbled = re.sub(old, new, TABLE.read_text(), count=1, flags=re.M)
    assert garbled != TABLE.read_text()
    path = tmp_path / "table.csv"
    path.write_text(garbled)
    with pytest.raises(TableError):
        read_table(path)


# BENCH

def test_committed_bench_is_the_generated_one():
    assert DECK.read_text() == division_deck()


def test_bench_prints_every_code_current_and_side():
    deck = division_deck()
    assert deck.count("echo error_pct = $&point") == 16 * len(CURRENTS) * 2
    assert deck.count("echo side_offset_mv = $&offset") == 16
    assert deck.count("\ndc VINPUT 4.5 5.5 0.5 VWORD 0 15 1\n") == 1
    assert deck.count("\n  reset\n") == 1 and deck.count("\nop\n") == 1
    assert deck.count(".nodeset") == len(START_NODES) == deck.count("alterparam drop")
    assert "1360/7" not in deck and f"{float(Fraction(1360, 7)):.9g}" in deck
    assert " m=" not in deck.lower()


def test_code_bits_by_hand(tmp_path):
    # each bit of the word at vdd or 0, with the word a little off the integer as a sweep can leave it
    lines = ["* code bits", ".param vdd=1.8", "VWORD word 0 0", *[code_bit(bit) for bit in range(4)],
             ".control", "dc VWORD -0.001 15.001 0.2"]
    for word in range(16):
        index = round((word + 0.001) / 0.2)
        lines += [f"let bits = v(code0)[{index}] + 2 * v(code1)[{index}] + 4 * v(code2)[{index}] + 8 * v(code3)[{index}]",
                  f"let swept = v(word)[{index}]", "echo word = $&swept", "echo bits = $&bits"]
    lines += [".endc", ".end", ""]
    found = spice.run("\n".join(lines), tmp_path)
    for word, bits in zip(found["word"], found["bits"]):
        assert bits == pytest.approx(1.8 * round(word), abs=1e-9)
    assert sorted(round(word) for word in found["word"]) == list(range(16))


def test_swept_error_figure_by_hand(tmp_path):
    # the bench's form: a swept input and one error a point, against an output of D / 1.02
    ideal = Fraction(1360, 7)
    deck = "\n".join([
        "* swept error figure", "VINPUT input 0 5", "GOUT 0 n input 0 %.12e" % (1e-9 / float(ideal) * 1.02),
        "VOA n 0 0", ".control", "dc VINPUT 4.5 5.5 0.5",
        *[line for k in range(3) for line in (f"let point = {error_expression(f'v(input)[{k}] * 1e-09', 'A', ideal, k)}",
                                              "echo error_pct = $&point")],
        ".endc", ".end", ""])
    found = spice.run(deck, tmp_path)["error_pct"]
    assert found == pytest.approx([1.960784] * 3, abs=1e-4)


@pytest.mark.parametrize("scale, expected", [(1.02, 1.960784), (1 / 1.0195, 1.95), (1.0205, 2.008820),
                                             (1 / 1.0205, 2.05)])
def test_error_figure_by_hand(tmp_path, scale, expected):
    # code 5 divides by 1360/7; the output source carries the ideal output current times scale
    current, ideal = 5e-9, Fraction(1360, 7)
    output = current / float(ideal) * scale
    deck = "\n".join([
        "* error figure of the division bench",
        f"IOUT 0 n {output:.12e}", "VOA n 0 0",
        ".control", "op", f"let error = {error_expression(current, 'A', ideal)}", "echo error_pct = $&error",
        ".endc", ".end", ""])
    found = spice.one(spice.run(deck, tmp_path), "error_pct")
    assert found == pytest.approx(expected, abs=1e-4)
    assert (found > 2) == (expected > 2)


# SIDE OFFSET

def side_offset(tmp_path, first: float, second: float) -> float:
    """The bench's side offset at 5 nA in, with side A dividing by first and side B by second."""
    current = 5e-9
    deck = "\n".join([
        "* side offset of the division bench",
        f"IOA 0 a {current / first:.12e}", "VOA a 0 0", f"IOB 0 b {current / second:.12e}", "VOB b 0 0",
        ".control", "op", f"let offset = {side_offset_expression(current)}", "echo side_offset_mv = $&offset",
        ".endc", ".end", ""])
    return spice.one(spice.run(deck, tmp_path), "side_offset_mv")


@pytest.mark.parametrize("first, second, expected", [(64, 65, 15.625), (65, 64, 15.384615)])
def test_side_offset_by_hand(tmp_path, first, second, expected):
    # 1000 mV x |D_B / D_A - 1| x 5 nA / 5 nA/V: 1000 / 64 one way, 1000 / 65 the other
    assert side_offset(tmp_path, first, second) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("ratio, expected", [(1.0251, 25.1), (1.0249, 24.9), (1 / 1.0251, 24.485)])
def test_side_offset_about_its_limit(tmp_path, ratio, expected):
    found = side_offset(tmp_path, 100.0, 100.0 * ratio)
    assert found == pytest.approx(expected, abs=1e-3)
    assert (found > 25) == (expected > 25)


# START VALUES

def test_start_table_round_trip(tmp_path):
    drops = {node: 0.1 + 0.01 * k for k, node in enumerate(START_NODES)}
    bench.write_start(drops, tmp_path / "start.csv")
    assert bench.read_start(tmp_path / "start.csv") == pytest.approx(drops)


@pytest.mark.parametrize("old, new", [(r"^r4,.*\n", ""), (r"^(r4,.*\n)", r"\1\1"), (r"^r4,[0-9.]+", "r4,high"),
                                      (r"^r4,[0-9.]+", "r4,2.5"), (r"^r4,", "nokit,")])
def test_garbled_start_table_fails(tmp_path, old, new):
    text = bench.START_TABLE.read_text()
    garbled = re.sub(old, new, text, count=1, flags=re.M)
    assert garbled != text
    (tmp_path / "start.csv").write_text(garbled)
    with pytest.raises(StartError):
        bench.read_start(tmp_path / "start.csv")


def test_missing_start_table_fails(tmp_path):
    with pytest.raises(StartError, match="does not exist"):
        bench.read_start(tmp_path / "start.csv")


def test_committed_start_reproduces(tmp_path):
    committed = bench.read_start()
    found = bench.make_start(tmp_path)
    assert found == pytest.approx(committed, abs=1e-4)


# FIGURES

def bench_log(errors: list[float], offsets: list[float]) -> str:
    return "\n".join([f"error_pct = {value}" for value in errors] + [f"side_offset_mv = {value}" for value in offsets])


def test_errors_by_point_in_the_printed_order():
    errors = [float(k) for k in range(96)]
    found = bench.errors_by_point(bench_log(errors, [1.0] * 16))
    # code 5, side B, 5.5 nA is the sixth figure of code 5
    assert found[(5, "B", 5.5)] == 35.0 and found[(0, "A", 4.5)] == 0.0 and found[(15, "B", 5.5)] == 95.0


@pytest.mark.parametrize("log", [bench_log([0.1] * 95, [1.0] * 16), bench_log([0.1] * 97, [1.0] * 16),
                                 bench_log([0.1] * 96, [1.0] * 16) + "\nerror_pct = nan", ""])
def test_short_long_or_garbled_log_fails(log):
    with pytest.raises(FigureError):
        bench.errors_by_point(log)


@pytest.mark.parametrize("log", [bench_log([0.1] * 96, [1.0] * 15), bench_log([0.1] * 96, [1.0] * 15) + "\nside_offset_mv ="])
def test_missing_or_garbled_side_offset_fails(log):
    with pytest.raises(FigureError):
        bench.read_figures(log, "side_offset_mv", 16)


def test_record_round_trip(tmp_path):
    for k, corner in enumerate(bench.CORNERS):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.log").write_text(bench_log([k + 0.001 * n for n in range(96)], [1.0] * 16))
    bench.record(tmp_path, tmp_path / "record.csv", "signoff sim")
    found = bench.read_record(tmp_path / "record.csv")
    assert found[("ss_cold", 5, "B", 5.5)] == pytest.approx(1.035)
    assert len(found) == 288


def test_record_needs_every_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(bench_log([0.1] * 96, [1.0] * 16))
    with pytest.raises(FigureError, match="does not exist"):
        bench.record(tmp_path, tmp_path / "record.csv", "signoff sim")


@pytest.mark.parametrize("old, new", [(r"^tt,0,A,4\.5,.*\n", ""), (r"^(tt,0,A,4\.5,.*\n)", r"\1\1"),
                                      (r"^tt,0,A,4\.5,[^\n]*", "tt,0,A,4.5,many"), (r"^tt,0,A,", "nokit,0,A,")])
def test_garbled_record_fails(tmp_path, old, new):
    text = BASELINE.read_text()
    garbled = re.sub(old, new, text, count=1, flags=re.M)
    assert garbled != text
    (tmp_path / "record.csv").write_text(garbled)
    with pytest.raises(FigureError):
        bench.read_record(tmp_path / "record.csv")


# AGAINST THE RECORDED FIGURES

@pytest.fixture(scope="module")
def corner_runs():
    """The bench at the three corners through sign-off's simulator, as CI's sign-off runs it."""
    out = ROOT / "build" / "tests" / "division"
    subprocess.run(["signoff", "sim", "signoff/integrator.toml", "division", "--schematic", "--samples", "0",
                    "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    return {corner: (out / "spec" / "division" / corner / "run.log").read_text() for corner in bench.CORNERS}


@pytest.mark.parametrize("corner", bench.CORNERS)
def test_bench_agrees_with_the_recorded_figures(corner_runs, corner):
    recorded = bench.read_record(BASELINE)
    found = bench.errors_by_point(corner_runs[corner])
    moved = {key: value - recorded[(corner, *key)] for key, value in found.items()}
    worst = max(moved, key=lambda key: abs(moved[key]))
    assert abs(moved[worst]) <= AGREEMENT, f"{corner}: code {worst[0]}, side {worst[1]}, {worst[2]} nA moved {moved[worst]:+.4f}"


def test_typical_run_steps_nowhere(corner_runs):
    assert "stepping failed" not in corner_runs["tt"]
    assert not any("Transient op" in log for log in corner_runs.values())


# SPLITTER SCHEMATIC

def test_splitter_units_and_switches():
    spice_text = SplitterCell().spice()
    side = spice_text.split(".subckt splitter_side")[1].split(".ends splitter_side")[0]
    units = [line for line in side.splitlines() if line.startswith("XS") and "W=1 L=8" in line]
    assert len(units) == 64 + 125 + 102
    switches = [line.split() for line in side.splitlines() if line.startswith("XSW")]
    assert len(switches) == 12
    # group g of a section leaves the output at step g + 1: its output switch takes t(g+1)
    assert [s[2] for s in switches if s[0].startswith("XSW2O")] == ["t1", "t2", "t3"]
    assert [s[2] for s in switches if s[0].startswith("XSW3D")] == ["u1b", "u2b", "u3b"]
    assert " m=" not in spice_text.lower()


def test_reference_string_by_hand():
    # 0.12 V at 20 nA is 6 Mohm; 6e6 x 0.271 um / 2000 ohm/sq + 0.0592 um
    assert resistor_length(6e6) == pytest.approx(813.06, abs=0.01)

    # R0 is 8 pieces and carries half the string current at n UT ln 8, so with a string current
    # of 4.6 UT / R0 the feed and each section, 8 pieces each, drop 4.6 UT
    cell = SplitterCell()
    assert cell.ptat.r0_pieces == 8
    assert cell.drops(4.6) == pytest.approx([4.6, 4.6, 4.6, 4.6])
    assert SplitterCell(feed=12).drops(4.6)[0] == pytest.approx(6.9)
    top = cell.spice().split(".subckt splitter ")[1]
    pieces = [line.split() for line in top.splitlines() if line.startswith("XR")]
    assert len(pieces) == 4 * 8
    assert {fields[-1] for fields in pieces} == {f"l={cell.ptat.r0_length:g}"}
    assert pieces[0][1] == "vdd" and pieces[-1][2] == "r4"


def test_last_discards_and_outputs_share_the_last_tap():
    text = SplitterCell().spice()
    side = text.split(".subckt splitter_side ")[1].split(".ends splitter_side")[0]
    assert "XHOLD3 r4 dis3 k3 vdd vss nbias splitter_hold" in side
    assert "r4" in SplitterCell.ports and "iref" not in text


# SOLVER FAILURES

def test_a_failed_operating_point_fails_the_run(tmp_path):
    deck = "* two sources on one node\nV1 a 0 1\nV2 a 0 2\n.control\nop\necho done = 1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_amplifier_ratios_by_hand():
    # servo: diodes W 8.4 L 8 against outputs W 0.42 L 16 give (8.4 / 8) / (0.42 / 16) = 40
    text = SplitterCell().spice()

    def sizes(name, device):
        body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
        line = next(line for line in body.splitlines() if line.startswith(f"X{device} "))
        return [float(field.split("=")[1]) for field in line.split()[-2:]]

    (wd, ld), (wo, lo) = sizes("splitter_servo", "LOADA"), sizes("splitter_servo", "SOURCE")
    assert (wd / ld) / (wo / lo) == pytest.approx(40)
    (wd, ld), (wo, lo) = sizes("splitter_hold", "LOADA"), sizes("splitter_hold", "SOURCE")
    assert (wd / ld) / (wo / lo) == pytest.approx(1)
    for name in ("splitter_servo", "splitter_hold"):
        assert sizes(name, "MIRRORC") == sizes(name, "SINKC")


def test_section_gates_carry_their_capacitors():
    side = SplitterCell().spice().split(".subckt splitter_side ")[1].split(".ends splitter_side")[0]
    gates = [line.split()[2] for line in side.splitlines() if line.startswith("XC")]
    assert sorted(gates) == ["g2", "g3", "g3", "k1", "k2", "k3"]
