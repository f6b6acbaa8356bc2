import re

import klayout.db as db
import pytest

from iguana_ladder.cells import PARALLEL_SECTION, R2R_SECTIONS, standalone_cells
from iguana_ladder.geometry import Box, Drawing
from iguana_ladder.primitives.bulk_pair import BulkPair
from iguana_ladder.primitives.guard import GuardPair, GuardRing
from iguana_ladder.primitives.ladder import LadderArray, check_latchup
from iguana_ladder.primitives.mirror import CascodeMirror, Mirror
from iguana_ladder.primitives.mos import MosFinger
from iguana_ladder.primitives.rows import spread


def region(drawing: Drawing, layer: str) -> db.Region:
    return drawing.region(layer).merged()


def devices(spice: str) -> list[list[str]]:
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


# MOS FINGER

def test_mos_finger_writes_one_device_a_finger():
    mos = MosFinger("m", "pfet_01v8_lvt", w=1.5, l=0.5, fingers=3)
    lines = devices(mos.spice())
    assert len(lines) == 3
    assert all(line[1:5] == ["D", "G", "S", "B"] for line in lines)
    assert all(line[5:] == ["sky130_fd_pr__pfet_01v8_lvt", "W=1.5", "L=0.5"] for line in lines)


def test_mos_finger_draws_its_gates_and_taps():
    drawing = MosFinger("m", "nfet_01v8_lvt", w=1.0, l=0.5, fingers=4).draw()
    gates = region(drawing, "poly") & region(drawing, "diff")
    assert gates.count() == 4
    assert all(abs(g.bbox().width() - 500) == 0 and g.bbox().height() == 1000 for g in gates.each())
    assert region(drawing, "tap").count() == 2
    assert region(drawing, "nwell").is_empty()
    assert not region(drawing, "lvtn").is_empty()
    assert {pin.net for pin in drawing.pins} == {"D", "G", "S", "B"}


def test_pmos_finger_sits_in_a_well():
    drawing = MosFinger("m", "pfet_01v8_lvt", w=0.42, l=0.35).draw()
    well = region(drawing, "nwell")
    assert (region(drawing, "diff") - well).is_empty()
    assert (region(drawing, "tap") - well).is_empty()


@pytest.mark.parametrize("device, w, l, message", [
    ("nokit_pfet", 1.0, 0.5, "not one of"),
    ("pfet_01v8_lvt", 1.0, 0.345, "below 0.35"),
    ("nfet_01v8_lvt", 0.41, 0.5, "below 0.42"),
    ("nfet_01v8_lvt", 1.002, 0.5, "grid"),
])
def test_mos_finger_refuses_bad_devices(device, w, l, message):
    with pytest.raises(ValueError, match=message):
        MosFinger("m", device, w=w, l=l)


def test_mos_finger_keeps_every_finger_near_a_tap():
    # at L 0.35 um the middle of 46 fingers lies 14.9 um from a tap, of 47 fingers 15.2 um
    MosFinger("m", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=46)
    with pytest.raises(ValueError, match="latch-up"):
        MosFinger("m", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=47)


# GUARD RING

@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed_around_its_box(kind):
    inner = Box(0, 0, 5.0, 3.0)
    drawing = GuardRing("ring", kind, inner).draw()
    for layer in ("tap", "li", "met1"):
        ring = region(drawing, layer)
        assert ring.count() == 1
        assert ring[0].holes() == 1
    assert region(drawing, "tap").holes().bbox() == db.Box(0, 0, 5000, 3000)
    assert region(drawing, "nwell").is_empty() == (kind == "p")


def test_guard_ring_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        GuardRing("ring", "x", Box(0, 0, 1, 1))


def test_guard_ring_needs_room_inside():
    GuardRing("ring", "p", Box(0, 0, 1.0, 1.0))
    with pytest.raises(ValueError, match="at least"):
        GuardRing("ring", "p", Box(0, 0, 0.995, 4.0))
    with pytest.raises(ValueError, match="at least"):
        GuardRing("ring", "n", Box(0, 0, 4.0, 0.995))


def test_guard_pair_takes_only_a_pfet():
    with pytest.raises(ValueError, match="pfet"):
        GuardPair("pair", MosFinger("n", "nfet_01v8_lvt", w=1.0, l=1.0))


# LADDER ARRAY

def test_parallel_section_gives_each_drain_its_own_net():
    ladder = LadderArray("par", PARALLEL_SECTION)
    units = ladder.units()
    assert len(units) == 8
    assert {unit.source for unit in units} == {"S"}
    assert len({unit.drain for unit in units}) == 8
    assert ladder.outputs() == ["D0"]
    assert ladder.ports == ["S"] + [f"D{i}" for i in range(8)] + ["G", "B", "VSS"]


def test_r2r_sections_chain_their_nodes():
    ladder = LadderArray("r2r", R2R_SECTIONS)
    pairs = [(unit.source, unit.drain) for unit in ladder.units()]
    assert pairs == [("S", "D0"), ("S", "N1"), ("S", "N1"), ("N1", "D1"), ("N1", "D2")]
    assert ladder.outputs() == ["D1"]


def test_ladder_rows_end_in_dummies_under_one_stripe():
    ladder = LadderArray("rows", PARALLEL_SECTION, w=1.0, l=4.0, per_row=3)
    rows = ladder.rows()
    assert [len(row) for row in rows] == [5, 5, 4]
    assert all(row[0].dummy and row[-1].dummy for row in rows)
    drawing = ladder.draw()
    assert region(drawing, "poly").count() == 3
    gates = region(drawing, "poly") & region(drawing, "diff")
    assert gates.count() == 14
    dummies = [line for line in devices(ladder.spice()) if line[0].startswith("XDUM")]
    assert len(dummies) == 6 and all(line[1] == line[3] == line[4] == "B" for line in dummies)


def test_ladder_units_match_the_schematic_size():
    ladder = LadderArray("size", R2R_SECTIONS, w=1.0, l=8.0)
    gates = (region(ladder.draw(), "poly") & region(ladder.draw(), "diff")).each()
    assert {(g.bbox().width(), g.bbox().height()) for g in gates} == {(1000, 8000)}
    assert all(line[-2:] == ["W=1", "L=8"] for line in devices(ladder.spice()))


@pytest.mark.parametrize("far, fails", [(14.99, False), (15.01, True)])
def test_ladder_units_stay_within_latchup_reach(far, fails):
    ring = Box(0, 0, 40.0, 40.0)
    units = [Box(1.0, 1.0, 2.0, 9.0), Box(far - 1.0, 19.0, far, 21.0)]
    for order in (units, units[::-1]):
        if fails:
            with pytest.raises(ValueError, match="latch-up"):
                check_latchup(order, ring)
        else:
            check_latchup(order, ring)


def test_ladder_refuses_nfets():
    with pytest.raises(ValueError, match="pfets"):
        LadderArray("n", PARALLEL_SECTION, device="nfet_01v8_lvt")


# VIEWS

@pytest.mark.parametrize("name", sorted(standalone_cells()))
def test_every_port_is_labelled_and_in_the_lef(name, tmp_path):
    cell = standalone_cells()[name]
    drawing = cell.draw().moved_to_origin()
    header = cell.spice().split(f".subckt {name} ")[1].splitlines()[0].split()
    assert {pin.net for pin in drawing.pins} == set(header)
    drawing.write_lef(tmp_path / "cell.lef")
    lef = (tmp_path / "cell.lef").read_text()
    assert set(re.findall(r"^  PIN (\S+)$", lef, re.M)) == set(header)
    size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
    box = drawing.bbox()
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width, box.height))


def test_lef_obstruction_keeps_the_ring_open(tmp_path):
    drawing = GuardRing("ring", "p", Box(0, 0, 6.0, 4.0)).draw().moved_to_origin()
    drawing.write_lef(tmp_path / "ring.lef")
    lef = (tmp_path / "ring.lef").read_text()
    centre = drawing.bbox()
    for x0, y0, x1, y1 in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", lef):
        assert not (float(x0) < centre.cx < float(x1) and float(y0) < centre.cy < float(y1))
    assert "POLYGON" not in lef
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", lef)


# MIRRORS

def test_spread_keeps_a_common_centroid():
    assert spread(1, 4) == [1, 1, 0, 1, 1]
    assert spread(2, 2) == [1, 0, 0, 1]
    assert spread(2, 8) == [1, 1, 0, 1, 1, 1, 1, 0, 1, 1]
    for first, second in ((1, 4), (3, 6), (2, 5), (1, 1), (3, 5)):
        order = spread(first, second)
        assert (order.count(0), order.count(1)) == (first, second)


def test_mirror_ratio_is_the_unit_count():
    mirror = Mirror("m", "pfet_01v8_lvt", w=2.0, l=2.0, inputs=1, outputs=4, guard=True)
    assert mirror.pattern() == ["OUT", "OUT", "IN", "OUT", "OUT"]
    lines = devices(mirror.spice())
    inputs = [line for line in lines if line[0].startswith("XA")]
    outputs = [line for line in lines if line[0].startswith("XB")]
    dummies = [line for line in lines if line[0].startswith("XDUM")]
    assert len(inputs) == 2 and all(line[1:4] == ["IN", "IN", "S"] for line in inputs)
    assert len(outputs) == 8 and all(line[1:4] == ["OUT", "IN", "S"] for line in outputs)
    assert len(dummies) == 2 and all(line[1] == line[3] == "S" for line in dummies)
    drawing = mirror.draw()
    assert (region(drawing, "poly") & region(drawing, "diff")).count() == 12
    assert {pin.net for pin in drawing.pins} == {"IN", "OUT", "S", "B", "VSS"}


def test_mirror_refuses_odd_units_and_far_taps():
    with pytest.raises(ValueError, match="even number"):
        Mirror("m", "nfet_01v8_lvt", w=1.0, l=1.0, fingers=3)
    with pytest.raises(ValueError, match="at least one"):
        Mirror("m", "nfet_01v8_lvt", w=1.0, l=1.0, inputs=0)
    with pytest.raises(ValueError, match="substrate"):
        Mirror("m", "nfet_01v8_lvt", w=1.0, l=1.0, guard=True)
    with pytest.raises(ValueError, match="latch-up"):
        Mirror("m", "pfet_01v8_lvt", w=2.0, l=4.0, inputs=1, outputs=4)
    split = Mirror("m", "pfet_01v8_lvt", w=2.0, l=4.0, inputs=1, outputs=4, per_row=2)
    assert len(split.islands()) == 3
    assert region(split.draw(), "nwell").count() == 1


def test_cascode_mirror_regulated_output_takes_its_gate_from_a_port():
    plain = CascodeMirror("c", "nfet_01v8_lvt", w=1.0, l=4.0, l_cascode=1.0)
    regulated = CascodeMirror("c", "nfet_01v8_lvt", w=1.0, l=4.0, l_cascode=1.0, regulated=True)
    assert plain.ports == ["IN", "OUT", "S", "B"]
    assert regulated.ports == ["IN", "OUT", "VC", "X", "Y", "S", "B"]
    output_cascodes = [line for line in devices(regulated.spice()) if line[0].startswith("XCB")]
    assert output_cascodes and all(line[1:4] == ["OUT", "VC", "Y"] for line in output_cascodes)
    assert all(line[1:4] == ["OUT", "IN", "Y"] for line in devices(plain.spice()) if line[0].startswith("XCB"))
    assert {line[-1] for line in devices(plain.spice()) if line[0].startswith("XC")} == {"L=1"}
    gates = region(regulated.draw(), "poly") & region(regulated.draw(), "diff")
    assert gates.count() == 14


# BULK-DRIVEN PAIR

def test_bulk_pair_sits_in_four_wells_abba():
    pair = BulkPair("p", w=2.0, l=2.0)
    lines = devices(pair.spice())
    assert [line[4] for line in lines if not line[0].startswith("XDUM")] == ["INA"] * 2 + ["INB"] * 4 + ["INA"] * 2
    assert all(line[2:4] == ["G", "S"] for line in lines if not line[0].startswith("XDUM"))
    drawing = pair.draw()
    wells = sorted(region(drawing, "nwell").each(), key=lambda w: w.bbox().left)
    assert len(wells) == 4
    for left, right in zip(wells, wells[1:]):
        assert right.bbox().left - left.bbox().right >= round(1000 * 1.27)
    taps = region(drawing, "tap") - region(drawing, "nwell").sized(-1)
    assert all((region(drawing, "tap") & db.Region(well)).count() == 2 for well in wells)
    assert taps.count() == 1  # the substrate ring


def test_bulk_pair_refuses_odd_fingers():
    with pytest.raises(ValueError, match="even number"):
        BulkPair("p", w=1.0, l=1.0, fingers=1)
