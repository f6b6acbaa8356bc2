from fractions import Fraction
from pathlib import Path

import pytest

from iguana_ladder.cells import PARALLEL_SECTION, R2R_SECTIONS
from iguana_ladder.primitives.ladder import LadderArray
from iguana_ladder.sizing.division import (SPLITTER, Network, NetworkError, Section, SteeredSection, Splitter,
                                           division, node_potentials, table_text, target)

TABLE = Path(__file__).resolve().parents[1] / "iguana_ladder" / "sizing" / "division_table.csv"


def test_parallel_section_by_hand():
    # 8 units from one source node with saturated drains, 1 to the output
    assert division(PARALLEL_SECTION) == 8


def test_parallel_cascade_multiplies():
    network = Network((Section(output=1, discard=7), Section(output=4, discard=1)))
    assert division(network) == Fraction(8) * Fraction(5, 4)


def test_r2r_section_by_hand():
    # Node 1: 1 unit to a discard, 2 series units to node 2.
    # Node 2: 1 unit to the output, 1 terminating unit to a discard.
    # Node 2 sees 2 units to ground, so the series pair and node 2 load node 1 with
    # 2 * 2 / (2 + 2) = 1 unit; node 1 has 1 + 1 = 2 units, V1 = 1/2, V2 = 1/4.
    assert node_potentials(R2R_SECTIONS) == [Fraction(1, 2), Fraction(1, 4)]
    assert division(R2R_SECTIONS) == 4


def test_six_r2r_sections_divide_by_64():
    sections = tuple([Section(output=0, discard=1, series=2)] * 5 + [Section(output=1, discard=1)])
    assert division(Network(sections, r2r=True)) == 64


def test_r2r_with_uneven_counts():
    # node 1: 3 discard, 1 series; node 2: 1 output
    # V1 (3 + 1) - V2 = 1, V2 (1 + 1) - V1 = 0, so V2 = 1/7 and D = 7
    network = Network((Section(output=0, discard=3, series=1), Section(output=1, discard=0)), r2r=True)
    assert division(network) == 7


def drawn_ratio(drawing) -> float:
    """All units' gate width over the output unit's, as a width-weighted ideal would see it."""
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    widths = [g.bbox().width() for g in sorted(gates.each(), key=lambda g: g.bbox().left)][1:-1]
    return sum(widths) / widths[0]


def test_drawn_width_leaves_ratio():
    ladder = LadderArray("unit_scaled", PARALLEL_SECTION, w=1.0, l=8.0)
    assert ladder.outputs() == ["D0"]
    drawing = ladder.draw()
    assert drawn_ratio(drawing) == pytest.approx(8)

    # widen the output unit, the first after the left dummy, by half a micron
    diff = drawing.layout.layer(65, 20)
    columns = sorted(drawing.cell.shapes(diff).each(), key=lambda s: s.box.left)
    columns[1].box = columns[1].box.enlarged(250, 0)
    assert drawn_ratio(drawing) == pytest.approx(8.5 / 1.5)

    # the ideal still comes from unit counts alone
    assert division(ladder.network) == 8
    assert division(LadderArray("all_scaled", PARALLEL_SECTION, w=2.0, l=4.0).network) == 8


@pytest.mark.parametrize("sections, r2r, message", [
    ((Section(output=1, discard=-1),), False, "negative"),
    ((Section(output=0, discard=8),), False, "no output"),
    ((Section(output=0, discard=1, series=0), Section(output=1, discard=1)), True, "unconnected"),
    ((Section(output=0, discard=1, series=2), Section(output=0, discard=0)), True, "not terminated"),
    ((Section(output=0, discard=1, series=2), Section(output=0, discard=1)), True, "no output"),
    ((Section(output=1, discard=1, series=1),), False, "R-2R"),
    ((Section(output=1, discard=1, series=2),), True, "lead to no node"),
    ((Section(output=1.5, discard=1),), False, "whole number"),
    ((), False, "at least one section"),
])
def test_malformed_network_fails(sections, r2r, message):
    with pytest.raises(NetworkError, match=message):
        Network(sections, r2r=r2r)


# SPLITTER TABLE

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PAPER_CODES = (0, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14)


def paper_entries() -> list[float]:
    line = next(line for line in (FIXTURES / "reference_table_ii.txt").read_text().splitlines()
                if line.startswith("Division figure"))
    return [float(word) for word in line.split()[2:]]


def test_splitter_code_by_hand():
    # code 5: bits 0-1 at step 1 (125 / 100), bits 2-3 at step 1 (102 / 42)
    assert SPLITTER.steps(5) == [1, 1]
    assert SPLITTER.division(5) == Fraction(64) * Fraction(125, 100) * Fraction(102, 42) == Fraction(1360, 7)


def test_splitter_table_rises_and_follows_the_target():
    table = SPLITTER.table()
    assert len(table) == 16
    for code in range(15):
        assert table[code + 1] / table[code] >= Fraction(115, 100), code
    for code, ratio in enumerate(table):
        assert abs(float(ratio) / target(code) - 1) <= 0.03, code


def test_committed_table_is_the_generated_one():
    assert TABLE.read_text() == table_text()


def test_table_against_the_reference_paper():
    entries = paper_entries()
    assert len(entries) == len(PAPER_CODES) == 13
    for code, entry in zip(PAPER_CODES, entries):
        assert entry == pytest.approx(target(code), abs=0.006)

    # departure of our table from the paper's entry in %, and from 64 x 1.25^code where the
    # paper has none (codes 1, 4 and 15)
    expected = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: -0.526, 5: -0.524, 6: -0.526, 7: -0.527, 8: 0.663,
                9: 0.663, 10: 0.663, 11: 0.663, 12: 0.134, 13: 0.134, 14: 0.134, 15: 0.134}
    reference = dict(zip(PAPER_CODES, entries))
    for code, ratio in enumerate(SPLITTER.table()):
        against = reference.get(code, target(code))
        assert 100 * (float(ratio) / against - 1) == pytest.approx(expected[code], abs=0.002), code


@pytest.mark.parametrize("fixed, groups", [(0, (25, 20, 16)), (64, (25, 0, 16)), (64, (25, 20.0, 16))])
def test_steered_section_refuses_empty_groups(fixed, groups):
    with pytest.raises(NetworkError, match="whole number"):
        SteeredSection(fixed=fixed, groups=groups)


def test_splitter_refuses_bad_codes_and_steps():
    for code in (-1, 16):
        with pytest.raises(NetworkError, match="outside"):
            SPLITTER.division(code)
    with pytest.raises(NetworkError, match="bits"):
        Splitter(Section(output=1, discard=63), (SteeredSection(fixed=4, groups=(2, 2)),))
