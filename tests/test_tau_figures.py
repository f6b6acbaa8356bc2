import math
import subprocess

import pytest

from iguana_ladder.benches import tau_figures
from iguana_ladder.benches.tau_figures import (CAP_FILE, CODES, FILE, INPUTS, TauFigureError, nonmonotonic_steps,
                                               read_sweep, tau_from_sweep)

HEADER = " frequency       v(out)          v(out)"


def sweep(points=5, start=1e-3, stop=100.0):
    count = round(points * math.log10(stop / start))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def first_order(tau, gain=0.998):
    return lambda f: gain / (1 + 2j * math.pi * f * tau)


def two_pole(tau1, tau2):
    return lambda f: 1 / ((1 + 2j * math.pi * f * tau1) * (1 + 2j * math.pi * f * tau2))


def write_sweep(path, response, frequencies=None, header=HEADER):
    frequencies = sweep() if frequencies is None else frequencies
    values = [response(f) for f in frequencies]
    rows = [f" {f:.8e}  {h.real:.8e} {h.imag:.8e} " for f, h in zip(frequencies, values)]
    path.write_text("\n".join([header, *rows]) + "\n")


def made_up_tau(inp, code):
    # log-spaced from 0.22 s to 6.2 s, with two swapped pairs at 1.0 V
    if inp == 1.0:
        code = {4: 5, 5: 4, 10: 11, 11: 10}.get(code, code)
    return 0.22 * (6.2 / 0.22) ** (code / 15) * (1 + 0.01 * INPUTS.index(inp))


CAPACITANCE = 17.3e-12  # F, the array's copy in the made-up runs


def write_run(folder):
    for inp in INPUTS:
        for code in CODES:
            write_sweep(folder / FILE.format(inp=inp, code=code), first_order(made_up_tau(inp, code)))
        # the bench source's current into the array's copy, for 1 V
        write_sweep(folder / CAP_FILE.format(inp=inp), lambda f: complex(0, -2 * math.pi * f * CAPACITANCE),
                    header="frequency i(vcap) i(vcap)")


# TAU

# The crossing is interpolated in tan(-phase), which a first-order response gives exactly at any
# spacing.
@pytest.mark.parametrize("tau", [6.2, 0.22])
@pytest.mark.parametrize("points, tolerance", [(5, 1e-6), (20, 1e-6)])
def test_first_order_tau_recovered(tau, points, tolerance):
    frequencies = sweep(points)
    response = [first_order(tau)(f) for f in frequencies]
    assert tau_from_sweep(frequencies, response) == pytest.approx(tau, rel=tolerance)


# With a second pole tan(-phase) bends, and 5 points per decade leave 1.4%.
@pytest.mark.parametrize("points, tolerance", [(5, 2e-2), (20, 5e-3)])
def test_second_pole_moves_the_crossing(points, tolerance):
    # w (tau1 + tau2) = 1 - w^2 tau1 tau2, so 0.3 w^2 + 1.3 w - 1 = 0 and w = 2/3 rad/s
    tau1, tau2 = 1.0, 0.3
    w = (-(tau1 + tau2) + math.sqrt((tau1 + tau2) ** 2 + 4 * tau1 * tau2)) / (2 * tau1 * tau2)
    assert w == pytest.approx(2 / 3)
    frequencies = sweep(points)
    found = tau_from_sweep(frequencies, [two_pole(tau1, tau2)(f) for f in frequencies])
    assert found == pytest.approx(1 / w, rel=tolerance)
    assert abs(found / tau1 - 1) > 0.3


def test_crossing_just_after_the_last_point_fails():
    last = math.tan(math.radians(44.99)) / (2 * math.pi)
    frequencies = sweep(5, stop=last)
    with pytest.raises(TauFigureError):
        tau_from_sweep(frequencies, [first_order(1.0)(f) for f in frequencies])


def test_crossing_just_before_the_last_point_passes():
    last = math.tan(math.radians(45.01)) / (2 * math.pi)
    frequencies = sweep(5, stop=last)
    assert tau_from_sweep(frequencies, [first_order(1.0)(f) for f in frequencies]) == pytest.approx(1.0, rel=1e-3)


def test_sweep_starting_past_the_crossing_fails():
    frequencies = sweep(5, start=1.0)
    with pytest.raises(TauFigureError):
        tau_from_sweep(frequencies, [first_order(1.0)(f) for f in frequencies])


def test_zero_response_fails():
    frequencies = sweep()
    response = [first_order(1.0)(f) for f in frequencies]
    response[3] = 0j
    with pytest.raises(TauFigureError):
        tau_from_sweep(frequencies, response)


def test_short_sweep_fails():
    with pytest.raises(TauFigureError):
        tau_from_sweep([0.1, 1.0], [first_order(1.0)(f) for f in (0.1, 1.0)])


def test_falling_frequency_fails():
    frequencies = sweep()
    frequencies[4], frequencies[5] = frequencies[5], frequencies[4]
    with pytest.raises(TauFigureError):
        tau_from_sweep(frequencies, [first_order(1.0)(f) for f in frequencies])


# MONOTONIC COUNT

@pytest.mark.parametrize("taus, steps", [([1.0, 2.0], 0), ([2.0, 1.0], 1), ([1.0, 1.0], 1),
                                         ([1.0 + k for k in range(16)], 0)])
def test_nonmonotonic_steps(taus, steps):
    assert nonmonotonic_steps(taus) == steps


def test_two_dips_in_sixteen_codes():
    taus = [1.0 + k for k in range(16)]
    taus[5], taus[11] = 4.5, 10.0
    assert nonmonotonic_steps(taus) == 2


# FILES

def test_wrong_header_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", first_order(1.0), header="frequency v(out)")
    with pytest.raises(TauFigureError):
        read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("row", ["1e-3 0.99x -0.01", "1e-3 0.99 -0.01 0", "1e-3 0.99", "1e-3 nan -0.01",
                                 "1e-3 0.99 inf"])
def test_garbled_line_fails(tmp_path, row):
    write_sweep(tmp_path / "sweep.txt", first_order(1.0))
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    lines[1] = row
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TauFigureError):
        read_sweep(tmp_path / "sweep.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TauFigureError):
        read_sweep(tmp_path / "sweep.txt")


def test_ngspice_rc_matches_rc(tmp_path):
    # 1.5 GOhm x 1 nF = 1.5 s
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "rc.sp").write_text("\n".join([
        "* rc low-pass of 1.5 s", "VIN inp 0 dc 0 ac 1", "R1 inp out 1.5e9", "C1 out 0 1e-9",
        ".control", "set wr_singlescale", "set wr_vecnames", "ac dec 5 1e-3 100",
        "wrdata tau_inp0.8_code15.txt v(out)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    assert tau_from_sweep(*read_sweep(tmp_path / "tau_inp0.8_code15.txt")) == pytest.approx(1.5, rel=5e-3)


# POST SCRIPT

def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tau_figures.main([]) == 0
    lines = capsys.readouterr().out.splitlines()

    expected = [("top_s", made_up_tau(inp, 15)) for inp in INPUTS]
    expected += [("code0_s", made_up_tau(inp, 0)) for inp in INPUTS]
    expected += [("nonmonotonic_steps", steps) for steps in (0, 0, 2)]
    expected += [("tau_s", made_up_tau(inp, code)) for inp in INPUTS for code in CODES]
    expected += [("gm_slave_na_per_v", CAPACITANCE * 64 / made_up_tau(inp, 0) * 1e9) for inp in INPUTS]
    assert len(lines) == len(expected) == 60
    for line, (name, value) in zip(lines, expected):
        found, text = line.split(" = ")
        assert found == name
        assert line == f"{name} = {float(text):.6g}"
        if name == "nonmonotonic_steps":
            assert text == str(value)
        else:
            assert float(text) == pytest.approx(value, rel=2e-3)


def test_post_script_takes_the_folder_as_an_argument(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tau_figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.count("tau_s = ") == 48


def test_slave_gm_by_hand():
    # 17.3 pF x 64 / 0.2661 s is 4.161 nA/V
    assert tau_figures.slave_gm(0.2661, 17.3e-12, 64) == pytest.approx(4.161e-9, rel=1e-3)
    with pytest.raises(TauFigureError):
        tau_figures.slave_gm(0.0, 17.3e-12, 64)


def test_missing_capacitor_sweep_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / CAP_FILE.format(inp=0.8)).unlink()
    assert tau_figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_post_script_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tau_figures.main([]) == 1
    assert capsys.readouterr().out == ""


def garble(path):
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))


def wrong_header(path):
    path.write_text(path.read_text().replace("frequency", "time", 1))


def never_crosses(path):
    write_sweep(path, first_order(1.0), frequencies=sweep(5, stop=0.1))


@pytest.mark.parametrize("spoil", [lambda path: path.unlink(), garble, wrong_header, never_crosses])
def test_post_script_prints_nothing_on_a_bad_sweep(tmp_path, monkeypatch, capsys, spoil):
    write_run(tmp_path)
    bad = tmp_path / FILE.format(inp=1.0, code=15)
    spoil(bad)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tau_figures.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert bad.name in output.err
