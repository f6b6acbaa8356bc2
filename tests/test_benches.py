import re
from fractions import Fraction
from pathlib import Path

import pytest

from iguana_ladder import spice
from iguana_ladder.benches import CURRENTS, TABLE, TableError, division_deck, error_expression, read_table
from iguana_ladder.blocks.ptat import resistor_length
from iguana_ladder.blocks.splitter import SplitterCell
from iguana_ladder.sizing.division import SPLITTER

DECK = Path(__file__).resolve().parents[1] / "benches" / "division.sp"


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
    assert deck.count("\ndc VINPUT 4.5 5.5 0.5\n") == 16
    assert deck.count("\nreset\n") == 16
    assert "1360/7" not in deck and f"{float(Fraction(1360, 7)):.9g}" in deck
    # no behavioural source drives the cell's inputs
    assert not re.search(r"^B", deck, flags=re.M)


def test_swept_error_figure_by_hand(tmp_path):
    # the bench's form: a swept input and one error a point, against an output of D / 1.02
    ideal = Fraction(1360, 7)
    deck = "\n".join([
        "* swept error figure", "VINPUT input 0 5", "GOUT 0 n input 0 %.12e" % (1e-9 / float(ideal) * 1.02),
        "VOA n 0 0", ".control", "dc VINPUT 4.5 5.5 0.5",
        f"let error = {error_expression('v(input) * 1e-09', 'A', ideal)}",
        *[line for k in range(3) for line in (f"let point = error[{k}]", "echo error_pct = $&point")],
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
