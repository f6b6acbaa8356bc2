import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from iguana_ladder.benches import mim as mim_bench
from iguana_ladder.cells import blocks
from iguana_ladder.geometry import Drawing
from iguana_ladder.primitives.mim import MimArray
from iguana_ladder import spice
from iguana_ladder.sizing.mim import KitError, capacitance, mim_model, parameter_folder
from iguana_ladder.tech import DBU, rule

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def boxes(drawing: Drawing, layer: str) -> list[db.Box]:
    return [polygon.bbox() for polygon in drawing.region(layer).each()]


def grown(box: db.Box, um: float) -> db.Box:
    return box.enlarged(round(um / DBU), round(um / DBU))


# CAPACITANCE

def test_capacitance_at_cap_high_by_hand():
    # 16 units of (20 + 0.245)^2 um2 at 2.23 fF/um2
    assert capacitance(MimArray("c", rows=4, columns=4), "high") == pytest.approx(14.623806e-12, rel=1e-6)


def test_corners_are_ordered():
    array = MimArray("c", rows=4, columns=4)
    low, nom, high = (capacitance(array, corner) for corner in ("low", "nom", "high"))
    assert low < nom < high


def test_perimeter_term_is_zero_unless_given():
    array = MimArray("c", rows=2, columns=3, w=10.0, l=20.0)
    area = capacitance(array, "nom")
    assert capacitance(array, "nom", perimeter=0.0) == area
    assert capacitance(array, "nom", perimeter=1e-17) == pytest.approx(area + 6 * 1e-17 * 60)


def test_dummies_add_no_capacitance():
    plain = MimArray("c", rows=2, columns=2)
    ring = MimArray("c", rows=2, columns=2, dummy_ring=True)
    assert capacitance(ring, "nom") == capacitance(plain, "nom")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        mim_model("typical")


def test_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="does not exist"):
        mim_model("high", tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        mim_model("high")


@pytest.mark.parametrize("old, new", [
    (r"^\.param sw_cap_mim_ca =.*\n", ""),
    (r"^\.param sw_cap_mim_dw =.*\n", ""),
    (r"corner_factor\*9\.4", "corner_factr*9.4"),
    (r"\{2e-15\+", "{2e-15+*"),
    (r"\{1\.5e-07", "{0.15u"),
    (r"^(\.param sw_cap_mim_ca =.*\n)", r"\1\1"),
    (r"^(\.param sw_cap_mim_dw =.*\n)", r"\1+ 1e-8\n"),
])
def test_garbled_parameter_file_fails(tmp_path, old, new):
    text = (parameter_folder() / "parameters_cap_high.spice").read_text()
    garbled = re.sub(old, new, text, count=1, flags=re.M)
    assert garbled != text
    (tmp_path / "parameters_cap_high.spice").write_text(garbled)
    with pytest.raises(KitError):
        mim_model("high", tmp_path)


def test_clean_copy_of_the_kit_reads(tmp_path):
    shutil.copy(parameter_folder() / "parameters_cap_high.spice", tmp_path)
    assert mim_model("high", tmp_path) == mim_model("high")


# LAYOUT

def test_plates_sit_on_one_bottom_plate():
    drawing = MimArray("m", rows=4, columns=4).draw()
    plates = boxes(drawing, "capm")
    assert len(plates) == 16
    assert all(plate.width() == plate.height() == 20000 for plate in plates)
    met3 = drawing.region("met3").merged()
    assert met3.count() == 1
    assert all((db.Region(grown(plate, rule("capm.3"))) - met3).is_empty() for plate in plates)


def test_every_via3_lands_inside_a_plate():
    drawing = MimArray("m", rows=4, columns=4, w=10.0, l=3.005).draw()
    plates = boxes(drawing, "capm")
    vias = boxes(drawing, "via3")
    assert len(vias) >= 16
    assert all(any(via.inside(grown(plate, -rule("capm.4"))) for plate in plates) for via in vias)
    assert drawing.region("met4").merged().count() == 1
    assert (drawing.region("via3") - drawing.region("met4")).is_empty()


def test_ports_are_pinned_on_their_plates():
    drawing = MimArray("m", rows=2, columns=2).draw()
    assert sorted((pin.net, pin.layer) for pin in drawing.pins) == [("BOT", "met3"), ("TOP", "met4")]


def test_dummy_ring_ties_both_plates_to_bot():
    array = MimArray("m", rows=2, columns=2, dummy_ring=True)
    drawing = array.draw()
    assert len(boxes(drawing, "capm")) == 16
    lines = [line.split() for line in array.spice().splitlines() if line.startswith("X")]
    dummies = [line for line in lines if line[0].startswith("XDUM")]
    assert len(dummies) == 12 and all(line[1:3] == ["BOT", "BOT"] for line in dummies)
    units = [line for line in lines if line[0].startswith("XC")]
    assert len(units) == 4 and all(line[1:3] == ["TOP", "BOT"] for line in units)
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=20", "L=20"] for line in lines)

    # dummy met4 apart from TOP, tied to met3 clear of every plate
    assert drawing.region("met4").merged().count() == 2
    capm = drawing.region("capm")
    plates = boxes(drawing, "capm")
    ties = [via for via in boxes(drawing, "via3")
            if not any(via.inside(grown(plate, -rule("capm.4"))) for plate in plates)]
    assert len(ties) == 12
    assert all((db.Region(grown(via, rule("capm.5"))) & capm).is_empty() for via in ties)


def test_units_are_repeated_not_multiplied():
    spice = MimArray("m", rows=3, columns=2, w=5.0, l=7.5).spice()
    assert len(re.findall(r"^XC\d+_\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=7.5$", spice, re.M)) == 6
    assert not re.search(r"\b(m|mult)=", spice, re.I)


@pytest.mark.parametrize("fields, message", [
    ({"w": 0.995}, "below"),
    ({"l": 0.995}, "below"),
    ({"w": 1.002}, "grid"),
    ({"w": 1.0, "l": 20.005}, "aspect"),
    ({"l": 1.0, "w": 20.005}, "aspect"),
    ({"rows": 0}, "rows"),
    ({"columns": 0}, "columns"),
    ({"rows": 2.0}, "rows"),
])
def test_fields_are_checked(fields, message):
    with pytest.raises(ValueError, match=message):
        MimArray("m", **{"rows": 1, "columns": 1, **fields})


def test_fields_at_their_limits_pass():
    MimArray("m", rows=1, columns=1, w=1.0, l=1.0)
    MimArray("m", rows=1, columns=1, w=1.0, l=20.0)
    MimArray("m", rows=1, columns=1, w=20.0, l=1.0)


# EXTRACTED ARRAY IN NGSPICE

def kit_section(library: Path, section: str) -> str:
    text = library.read_text()
    found = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", text, re.M | re.S)
    assert found, f"{library} has no section {section}"
    return found.group(1)


def test_extracted_prim_mim_matches_the_model_at_cap_high(tmp_path, extracted):
    section = kit_section(spice.kit_folder() / "sky130.lib.spice", "hh")
    assert "parameters_cap_high.spice" in section and "parameters_fet_tt.spice" in section

    deck = (f"* mim_ac on the extracted prim_mim at cap high\n{spice.kit_library('hh')}\n"
            f".include {extracted('prim_mim')}\n.include {CASES / 'mim_ac.sp'}\n")
    measured = spice.one(spice.run(deck, tmp_path, "mim_ac"), "c_top_bot")
    calculated = capacitance(MimArray("prim_mim", rows=4, columns=4), "high")
    assert measured == pytest.approx(calculated, rel=0.01), f"{measured:.5e} F against {calculated:.5e} F"


# CAP_ARRAY

def test_cap_array_is_drawn_near_17_pf():
    array = blocks()["cap_array"]
    assert (array.rows, array.columns, array.w, array.l, array.dummy_ring) == (4, 4, 23.1, 23.1, False)
    assert 17.0e-12 <= capacitance(array, "nom") <= 17.7e-12

    # nominal Ca on the drawn plates alone, without dw
    plates = mim_model("nom").ca * array.w * array.l * array.units
    assert 17.0e-12 <= plates <= 17.7e-12


def test_cap_array_at_cap_high_by_hand():
    array = blocks()["cap_array"]
    assert array.units == 16 and array.w == array.l == 23.1

    # 16 units of (23.1 + 0.245)^2 um2 at 2.23 fF/um2
    hand = 16 * 2.23e-15 * (23.1 + 0.245) * (23.1 + 0.245)
    assert hand == pytest.approx(19.4452e-12, rel=1e-5)
    assert hand < 19.6e-12  # 2% under the 20 pF of mim_total
    assert capacitance(array, "high") == pytest.approx(hand, rel=1e-6)


# MIM BENCH

CAP_ARRAY = MimArray("cap_array", rows=4, columns=4, w=23.1, l=23.1).spice()

LEVELS = """\
* The cells of bench mim
.subckt integrator inp out vss
xota inp out vss ota
xload out vss load
.ends integrator

.subckt load top bot
xmain top bot cap_array
xtrim top mid half
xshorted bot bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends load

.subckt half a b
xc0 a b sky130_fd_pr__cap_mim_m3_1 W=10
+ L = 5 m=2 $ two in parallel
.ends half

.subckt ota inp out vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends ota
"""
HIERARCHY = LEVELS + CAP_ARRAY

FLAT = """\
* cap_array, extracted by Magic
.subckt cap_array TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=23.1 w=23.1
X1 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=23.1 w=23.1
X2 BOT TOP sky130_fd_pr__cap_mim_m3_1 l=20 w=23.1
Cw0 BOT TOP 7.32212e-14
Rsubstrate untied_substrate 0 1m
.ends cap_array
""" + CAP_ARRAY


def test_finder_walks_the_hierarchy():
    found = mim_bench.devices(HIERARCHY)
    assert len(found) == 17
    array = [device for device in found if device.name.startswith("xload.xmain.")]
    assert len(array) == 16
    assert all((device.top, device.bottom, device.w, device.l, device.count) == ("out", "vss", 23.1, 23.1, 1)
               for device in array)
    trim = [device for device in found if device not in array]
    assert trim == [mim_bench.Device("xload.xtrim.xc0", "out", "xload.mid", 10.0, 5.0, 2.0)]
    assert "\nxmim16 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2\n" in mim_bench.deck(found, Path("h"), "t")


def test_finder_reads_a_flat_netlist_and_its_first_definition():
    found = mim_bench.devices(FLAT)
    assert [(device.name, device.top, device.bottom, device.w, device.l) for device in found] == [
        ("x0", "top", "bot", 23.1, 23.1), ("x2", "bot", "top", 23.1, 20.0)]


@pytest.mark.parametrize("text", [
    ".subckt ota inp out vss\nxm1 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends ota\n",
    ".subckt load top bot\nxc0 top top sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends load\n",
])
def test_netlist_with_no_mim_device_fails(text):
    with pytest.raises(mim_bench.NetlistError, match="holds no"):
        mim_bench.devices(text)


@pytest.mark.parametrize("text, message", [
    (LEVELS, "does not define"),
    (CAP_ARRAY + CAP_ARRAY.replace("cap_array", "other_array"), "top cells"),
])
def test_unclear_hierarchy_fails(text, message):
    with pytest.raises(mim_bench.NetlistError, match=message):
        mim_bench.devices(text)


@pytest.mark.parametrize("line", [
    "XC0_0 TOP sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 BOT W=23.1 L=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=2x3.1 L=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1u L=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=-23.1 L=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1 L==23.1",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1 NF=2",
    "XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1 W=20",
    "CC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1",
])
def test_garbled_device_line_fails(line):
    garbled = CAP_ARRAY.replace("XC0_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1", line)
    assert garbled != CAP_ARRAY
    with pytest.raises(mim_bench.NetlistError):
        mim_bench.devices(garbled)


def run_bench(folder: Path, netlist: str, header: str) -> subprocess.CompletedProcess:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(header)
    environment = os.environ | {"SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "iguana_ladder.benches.mim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def cap_high() -> str:
    header = spice.kit_corner("ss", "high") + "\n.temp 0\n"
    assert "parameters_cap_high.spice" in header
    return header


@pytest.mark.parametrize("netlist, reason", [
    (LEVELS, "instantiates cap_array"),
    (CAP_ARRAY.replace("W=23.1 L=23.1", "W=23.1", 1), "gives no l"),
    (".subckt ota inp out vss\nxm1 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends ota\n", "holds no"),
])
def test_bench_prints_nothing_on_a_bad_netlist(tmp_path, netlist, reason):
    done = run_bench(tmp_path, netlist, cap_high())
    assert done.returncode != 0 and done.stdout == ""
    assert reason in done.stderr


def test_bench_prints_nothing_when_the_simulation_fails(tmp_path):
    done = run_bench(tmp_path, CAP_ARRAY, f".include {tmp_path / 'nokit.spice'}\n")
    assert done.returncode != 0 and done.stdout == ""
    assert "ngspice failed" in done.stderr


def test_bench_prints_nothing_without_its_result_line(tmp_path, monkeypatch, capsys):
    deck = mim_bench.deck
    monkeypatch.setattr(mim_bench, "deck", lambda *args: deck(*args).replace("print c_total\n", ""))
    (tmp_path / "cells.spice").write_text(CAP_ARRAY)
    (tmp_path / "header.spice").write_text(cap_high())
    for name, file in (("NETLIST", "cells.spice"), ("HEADER", "header.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / file))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mim_bench.main() != 0
    printed = capsys.readouterr()
    assert printed.out == "" and "c_total printed 0 times" in printed.err


def test_bench_at_cap_high_matches_the_hand_value(tmp_path):
    done = run_bench(tmp_path, CAP_ARRAY, cap_high())
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert list(found) == ["total_pf"]

    # 16 units of (23.1 + 0.245)^2 um2 at 2.23 fF/um2
    assert found["total_pf"][0] == pytest.approx(19.4452, rel=0.01)
