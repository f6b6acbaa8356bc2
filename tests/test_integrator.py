import re
import subprocess
from pathlib import Path

import pytest

from iguana_ladder import spice
from iguana_ladder.benches import tau
from iguana_ladder.benches.division import StartError
from iguana_ladder.benches.tau_figures import FILE, INPUTS, TauFigureError
from iguana_ladder.blocks.code_drv import CodeDriverCell
from iguana_ladder.blocks.integrator import CAP_ARRAY, IntegratorCell
from iguana_ladder.blocks.outstage import OutstageCell, stacked
from iguana_ladder.cells import blocks
from iguana_ladder.sizing.division import read_table
from iguana_ladder.sizing.loop import LoopError, hand_taus, loop_tau, read_rcomp
from iguana_ladder.sizing.mim import capacitance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) (.*)$")


def devices(netlist: str, subckt: str) -> dict[str, tuple]:
    start = netlist.index(f".subckt {subckt} ")
    body = netlist[start:netlist.index(f".ends {subckt}\n", start)]
    found = {}
    for line in body.splitlines():
        match = DEVICE.match(line)
        if match:
            found[match[1]] = match.groups()[1:]
    return found


# OUTPUT STAGE

def test_outstage_paths_are_twins():
    # every device on side A's path has a twin of the same size and junctions on side B's
    found = devices(OutstageCell().spice(), "outstage")
    for a, b in (("PASSA", "PASSB"), ("CASOUT", "CASIN"), ("DUMMYOUT", "DUMMYY"), ("MOUT0_0", "MIN0_0"),
                 ("MOUT0_1", "MIN0_1")):
        assert found[a][4:] == found[b][4:], (a, b)
    assert found["PASSA"][:3] == ("out", "ga", "oa") and found["PASSB"][:3] == ("y", "gb", "ob")


def test_outstage_holds_both_drains_at_r4():
    lines = OutstageCell().spice().splitlines()
    assert "XREGA r4 oa ga vdd vss ibias outstage_hold" in lines
    assert "XREGB r4 ob gb vdd vss ibias outstage_hold" in lines
    assert "XREGO xi xo co vdd vss pbias outstage_follow" in lines


def test_cascode_shares_its_source_strip():
    # the drain takes an end strip and the source half of a strip shared with the string's top
    assert stacked(0.42) == " ad=0.1197 as=0.0588 pd=1.41 ps=0.7"


def test_no_multiplier_on_any_cell():
    for cell in blocks().values():
        assert not re.search(r"\bm\s*=", cell.spice(), re.I), cell.name


def test_mirror_needs_a_device():
    with pytest.raises(ValueError):
        OutstageCell(mirror_series=0)


# CODE DRIVERS

def test_code_drivers_are_long_and_narrow():
    found = devices(CodeDriverCell().spice(), "code_drv")
    assert len(found) == 16
    assert all("W=0.42 L=1 " in fields[5] for fields in found.values())


@pytest.mark.parametrize("fields", [{"bits": 0}, {"size": (0.42, 0.5)}])
def test_code_drivers_refuse_bad_sizes(fields):
    with pytest.raises(ValueError):
        CodeDriverCell(**fields)


def test_code_driver_leakage_at_ff_hot(tmp_path):
    # the plan's budget for the code drivers is 200 nA at ff_hot; half the bits high, then all
    corner = spice.CORNERS[2]
    cell = CodeDriverCell()
    lines = ["* code drivers at ff_hot", spice.kit_corner(corner.process, corner.passives), f".temp {corner.temp}",
             cell.spice(), f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0",
             *[f"VCODE{k} code{k} 0 {corner.vdd if k % 2 else 0}" for k in range(cell.bits)],
             "Xdut vdd vss " + " ".join(f"code{k}" for k in range(cell.bits)) + " "
             + " ".join(f"drive{k}" for k in range(cell.bits)) + " code_drv",
             ".control", "op", "let leak = -i(VDD) * 1e9", "echo leak_na = $&leak", ".endc", ".end", ""]
    leak = spice.one(spice.run("\n".join(lines), tmp_path), "leak_na")
    assert 0 < leak < 200, f"code drivers leak {leak:.3g} nA at ff_hot"


# INTEGRATOR

def test_integrator_ports():
    assert IntegratorCell().ports == ("vdd", "vss", "inp", "out", "code0", "code1", "code2", "code3", "ibias",
                                      "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6")


def test_integrator_feeds_out_back_to_the_inverting_side():
    lines = IntegratorCell().spice().splitlines()
    assert "Xshiftout vdd vss out wella ibias shifter" in lines
    assert "Xota vdd vss wella wellb vctrl vg sa sb slave_ota" in lines
    assert "Xcap out vss cap_array" in lines


def test_integrator_ota_has_no_quiescent_sources():
    netlist = IntegratorCell().spice()
    assert not devices(netlist, "slave_ota").keys() & {"QA0_0", "QB0_0"}
    assert "QA0_0" in devices(blocks()["ota"].spice(), "ota")


def test_drawn_array_is_the_integrators():
    assert blocks()["cap_array"] is CAP_ARRAY
    assert 17e-12 <= capacitance(CAP_ARRAY, "nom") <= 17.7e-12


# TAU BENCH

def start_table(path: Path, lines: list[str]) -> Path:
    path.write_text("\n".join(["node," + ",".join(tau.COLUMNS), *lines]) + "\n")
    return path


def good_lines() -> list[str]:
    values = ",".join(f"{1 + k / 100:g}" for k in range(len(tau.COLUMNS)))
    return [f"{node},{values}" for node in tau.CORE_NODES]


def test_start_table_reads(tmp_path):
    drops = tau.read_start(start_table(tmp_path / "start.csv", good_lines()))
    assert tau.COLUMNS[:4] == ("tt_0.6", "tt_0.8", "tt_1", "ss_cold_0.6")
    assert drops["tt_0.6"]["out"] == 1.0 and drops["ss_cold_0.6"]["xdut.r4"] == 1.03


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "repeated", "unknown", "range"])
def test_bad_start_table_fails(tmp_path, change):
    lines = good_lines()
    if change == "missing":
        lines = lines[1:]
    elif change == "garbled":
        lines[0] = lines[0].replace("1.01", "x")
    elif change == "short":
        lines[0] = lines[0].rsplit(",", 1)[0]
    elif change == "repeated":
        lines.append(lines[0])
    elif change == "unknown":
        lines.append("nowhere" + lines[0][len("out"):])
    else:
        lines[0] = lines[0].replace("1.01", "2.6")
    with pytest.raises(StartError):
        tau.read_start(start_table(tmp_path / "start.csv", lines))


def test_missing_start_table_fails(tmp_path):
    with pytest.raises(StartError, match="make tau-start"):
        tau.read_start(tmp_path / "none.csv")


def test_start_values_follow_the_supply_and_the_input():
    drops = {name: {node: k / 100 for node in tau.CORE_NODES} for k, name in enumerate(tau.COLUMNS)}
    lines = tau.start_lines(drops)
    # columns tt, ss_cold, ff_hot are d0, d1, d2, and the input levels 0.6, 0.8, 1.0 are _0, _1, _2
    # the columns hold 0.00 to 0.08 in the order tt, ss_cold, ff_hot, each at 0.6, 0.8 and 1.0 V
    assert (".nodeset v(out)={vdd - (vdd < 1.71 ? (vin < 0.7 ? 0.030000 : (vin < 0.9 ? 0.040000 : 0.050000)) : "
            "(vdd < 1.89 ? (vin < 0.7 ? 0.000000 : (vin < 0.9 ? 0.010000 : 0.020000)) : "
            "(vin < 0.7 ? 0.060000 : (vin < 0.9 ? 0.070000 : 0.080000))))}") in lines
    supplies = {corner.name: corner.vdd for corner in spice.CORNERS}
    assert supplies["ss_cold"] < tau.SUPPLY_SPLITS[0] < supplies["tt"] < tau.SUPPLY_SPLITS[1] < supplies["ff_hot"]
    assert INPUTS[0] < tau.INPUT_SPLITS[0] < INPUTS[1] < tau.INPUT_SPLITS[1] < INPUTS[2]


def test_seed_for_another_input_moves_only_the_following_nodes():
    seed = tau.moved({"out": 1.0, "xdut.r4": 0.5}, 0.8, 1.0)
    assert seed == {"out": pytest.approx(0.8), "xdut.r4": 0.5}


def test_deck_writes_every_sweep_the_post_script_reads():
    drops = {name: {node: 1.0 for node in tau.CORE_NODES} for name in tau.COLUMNS}
    deck = tau.tau_deck(IntegratorCell(), drops)
    written = re.findall(r"^wrdata (\S+) v\(out\)$", deck, re.M)
    assert written == [FILE.format(inp=inp, code=code) for inp in INPUTS for code in range(16)]
    assert deck.count(f"\nac {tau.SWEEP}\n") == 48
    assert tau.code_lines(9, 4) == ["alter ECODE0 gain = 1", "alter ECODE1 gain = 0", "alter ECODE2 gain = 0",
                                    "alter ECODE3 gain = 1"]


def test_committed_bench_is_current():
    assert (ROOT / "benches" / "tau.sp").read_text() == tau.tau_deck()


# TAU AGAINST A HAND CALCULATION

def test_tau_against_hand_calculation():
    # tau = C D(k) R_comp (I_R / I_ms) with C of the array and R_comp at each corner, D from the
    # unit counts and I_R / I_ms of 240 from bias_dist's unit counts. The bench reads about 6%
    # longer at every corner: I_ms came out 2% over its count and the slave's Gm 3.4% under the
    # master's at tt (doc/integrator.rst, Master-slave loop).
    hand = hand_taus({corner.name: corner.passives for corner in spice.CORNERS})
    run = tau.read_record(CASES / "tau.csv")
    for (corner, code), value in hand.items():
        assert run[corner, 0.8, code] / value == pytest.approx(1.0, abs=0.10), (corner, code)


def test_loop_tau_by_hand():
    assert loop_tau(17.3e-12, 1821.43, 1.0e6, 240) == pytest.approx(7.562, rel=1e-3)
    with pytest.raises(LoopError):
        loop_tau(17.3e-12, 1821.43, -1.0e6, 240)


def test_bad_rcomp_table_fails(tmp_path):
    path = tmp_path / "rcomp.csv"
    path.write_text("corner,rcomp_kohm\ntt,x\n")
    with pytest.raises(LoopError):
        read_rcomp(path)
    with pytest.raises(LoopError, match="make rcomp-table"):
        read_rcomp(tmp_path / "none.csv")
    with pytest.raises(LoopError, match="no R_comp"):
        hand_taus({"ss_cold": "high"}, rcomp={"tt": 1000.0})


def test_finer_gmin_record_covers_two_corners():
    fine = tau.read_record(CASES / "tau_gmin_1e-16.csv")
    assert len(fine) == 2 * 48 and {corner for corner, _, _ in fine} == {"tt", "ss_cold"}


# Listed miss: at 1e-15 S the junctions' gmin on out moves tau at codes 14 and 15 by up to 0.20%
# against the runs at 1e-16 S, where ff_hot does not converge in reasonable time.
@pytest.mark.xfail(strict=True, reason="listed miss: gmin of 1e-15 S moves tau at code 15 by up to 0.2%")
def test_tenfold_finer_gmin_moves_no_tau():
    # the bench runs at 1e-15 S, which ss_cold and ff_hot need to converge; tt and ss_cold also ran at 1e-16 S
    coarse, fine = tau.read_record(CASES / "tau.csv"), tau.read_record(CASES / "tau_gmin_1e-16.csv")
    assert max(abs(fine[key] / coarse[key] - 1) for key in fine) < 1e-3


def test_bad_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("corner,inp,code,tau_s\ntt,0.8,15,x\n")
    with pytest.raises(TauFigureError):
        tau.read_record(path)
    with pytest.raises(TauFigureError):
        tau.read_record(tmp_path / "none.csv")


# START VALUES ON EVERY NODE

def node_log(points: list[dict[str, float]]) -> str:
    lines = []
    for point in points:
        lines += ["nodelist = 1", *[f"{node} = {value:.6e}" for node, value in point.items()], "vdd#branch = -1e-06"]
    return "\n".join(lines) + "\n"


def core_point(out: float = 0.8) -> dict[str, float]:
    return {node: (out if node == "out" else 0.9) for node in tau.CORE_NODES}


def test_settled_drops_leave_out_the_nodes_that_the_code_moves():
    first = core_point() | {"xdut.xtrim.mb0": 0.0, "xdut.xtrim.ub0u0": 0.05, "xdut.xbias.rtop3": 0.85}
    last = core_point() | {"xdut.xtrim.mb0": 1.8, "xdut.xtrim.ub0u0": 0.051, "xdut.xbias.rtop3": 0.851}
    drops = tau.settled_drops(node_log([first, last]), 1.8, 0.8, "here")
    assert "xdut.xtrim.mb0" not in drops and drops["xdut.xtrim.ub0u0"] == pytest.approx(1.75)
    # only the groups that need nodesets carry them beside the core nodes
    assert "xdut.xbias.rtop3" not in drops
    assert drops["out"] == pytest.approx(1.0)


@pytest.mark.parametrize("change", ["false state", "one list", "core missing", "garbled"])
def test_bad_start_run_fails(change):
    points = [core_point(), core_point()]
    if change == "false state":
        points = [core_point(out=0.5), core_point()]
    elif change == "one list":
        points = points[:1]
    elif change == "core missing":
        points[0].pop("xdut.vctrl")
    log = node_log(points)
    if change == "garbled":
        log = log.replace("= 9.000000e-01", "= nan-ish", 1)
    with pytest.raises(StartError):
        tau.settled_drops(log, 1.8, 0.8, "here")


def test_columns_keep_the_nodes_they_share():
    cut = tau.common({"a": {"out": 1.0, "x": 2.0, "y": 3.0}, "b": {"y": 3.5, "out": 1.5}})
    assert cut == {"a": {"out": 1.0, "y": 3.0}, "b": {"out": 1.5, "y": 3.5}}


# MASTER-SLAVE LOOP AND BIAS

def test_integrator_has_the_loop_inside():
    lines = IntegratorCell().spice().splitlines()
    assert "Xbias vdd vss inp ibias rtop rbottom sense vctrl vg gm_bias" in lines
    assert "Xdist vdd vss ibias rtop rbottom sense ims bias_dist" in lines
    assert "XMASTER vdd vss wa wb vctrl vg ka sense xa xb master_ota" in lines
    # the master is the slave's cell, device for device
    netlist = IntegratorCell().spice()
    assert list(devices(netlist, "master_ota").values()) == list(devices(netlist, "slave_ota").values())


def test_master_sees_inp_through_followers_matched_to_the_slave():
    lines = IntegratorCell().spice().splitlines()
    assert "XSHIFTA vdd vss rtop wa ibias shifter" in lines and "XSHIFTB vdd vss rbottom wb ibias shifter" in lines
    # the buffer's only input is a gate on inp
    found = devices(IntegratorCell().spice(), "gm_bias")
    on_inp = [name for name, nodes in found.items() if "inp" in nodes[:4]]
    assert on_inp == ["BUFIN"] and found["BUFIN"][1] == "inp"


def test_ratio_of_reference_to_master_current_is_by_unit_count():
    cell = IntegratorCell()
    found = devices(cell.spice(), "bias_dist")

    def on(gate):
        return [name for name, nodes in found.items()
                if nodes[1] == gate and nodes[4] == "nfet_01v8_lvt" and nodes[5].startswith("W=2 L=8 ")]

    on_nb, on_nm = on("nb"), on("nm")
    assert len([n for n in on_nb if n.startswith("RSINK")]) == cell.distribution.reference_units == 12
    assert len([n for n in on_nm if n.startswith("WIDE")]) == cell.distribution.master_units == 20
    assert [n for n in on_nm if n.startswith("MSINK")] == ["MSINK0"]
    assert cell.distribution.ratio == 240


def test_rcomp_is_res_high_po_alone():
    text = IntegratorCell().bias.spice()
    resistors = [line for line in text.splitlines() if "res_" in line]
    assert len(resistors) == 48 and all("sky130_fd_pr__res_high_po w=0.35 l=20" in line for line in resistors)


def test_record_before_the_loop_is_kept():
    before = tau.read_record(CASES / "tau_bench_bias.csv")
    assert len(before) == 3 * 48 and before["tt", 0.8, 15] == pytest.approx(7.62, abs=0.01)
