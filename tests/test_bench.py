import os

import numpy as np
import pytest

from andonreset import bench, codes, dips, powerup
from andonreset.spice import SpiceError


def ramp_file(path, level, top=1.98):
    # vdd 0 to top in 1 ms, det follows vdd once vdd passes level
    t = np.linspace(0, 1e-3, 2001)
    vdd = top * t / 1e-3
    det = np.where(vdd > level, vdd, 0.0)
    with open(path, "w") as f:
        f.write(" time v(vdd) v(det)\n")
        for row in zip(t, vdd, det):
            f.write(" ".join(f"{x:.8e}" for x in row) + "\n")


def test_vrise_of_a_ramp(tmp_path):
    ramp_file(tmp_path / "code_0.txt", 1.40)
    assert codes.vrise(str(tmp_path / "code_0.txt")) == pytest.approx(1.40, abs=1e-3)


def test_vrise_without_a_release_fails(tmp_path):
    ramp_file(tmp_path / "code_0.txt", 2.5)
    with pytest.raises(Exception):
        codes.vrise(str(tmp_path / "code_0.txt"))


def test_vrise_garbled_or_missing_fails(tmp_path):
    (tmp_path / "code_0.txt").write_text(" time v(vdd) v(det)\n 0 0\n 1e-3 1.98 1.98\n")
    with pytest.raises(SpiceError):
        codes.vrise(str(tmp_path / "code_0.txt"))
    with pytest.raises(SpiceError):
        codes.vrise(str(tmp_path / "code_1.txt"))


def test_steps_in_code_order():
    steps = codes.steps_mv({0: 1.30, 1: 1.325, 2: 1.34})
    assert steps.tolist() == pytest.approx([25.0, 15.0])
    steps = codes.steps_mv({2: 1.34, 0: 1.30, 1: 1.36})
    assert steps.tolist() == pytest.approx([60.0, -20.0])


def test_steps_need_adjacent_codes():
    with pytest.raises(SpiceError):
        codes.steps_mv({0: 1.3, 2: 1.35})
    with pytest.raises(SpiceError):
        codes.steps_mv({0: 1.3})


def test_step_figures(tmp_path, monkeypatch, capsys):
    for code in range(16):
        ramp_file(tmp_path / f"code_{code}.txt", 1.30 + 0.02 * code + (0.01 if code == 9 else 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    codes.main(["step"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_max_mv"]) == pytest.approx(30, abs=1.5)
    assert float(printed["step_min_mv"]) == pytest.approx(10, abs=1.5)


def test_reach_figures_and_missing_folder(tmp_path, monkeypatch, capsys):
    ramp_file(tmp_path / "code_0.txt", 1.31)
    ramp_file(tmp_path / "code_15.txt", 1.66)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    codes.main(["reach"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vrise_lowest_v"]) == pytest.approx(1.31, abs=2e-3)
    assert float(printed["vrise_highest_v"]) == pytest.approx(1.66, abs=2e-3)
    assert float(printed["vrise_mid_v"]) == pytest.approx(1.485, abs=2e-3)
    os.remove(tmp_path / "code_15.txt")
    with pytest.raises(SpiceError):
        codes.main(["reach"])
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SpiceError):
        codes.main(["reach"])


def corner_environ(tmp_path, header_text=".temp 70\n.param vdd=1.98\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "70",
            "SIGNOFF_TRAMP": "10m"}


def test_corner_reads_its_environment(tmp_path):
    corner = bench.Corner(corner_environ(tmp_path))
    assert corner.vdd == 1.98 and corner.temp == 70
    assert corner.param("tramp", "1m") == "10m"
    assert corner.param("vdip", "0.5") == "0.5"
    with open(corner.header_at(27)) as f:
        assert f.read() == ".temp 27\n.param vdd=1.98\n"


@pytest.mark.parametrize("drop", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_corner_fails_without_a_setting(tmp_path, drop):
    environ = corner_environ(tmp_path)
    del environ[drop]
    with pytest.raises(SpiceError):
        bench.Corner(environ)


def test_corner_fails_on_a_missing_file_or_temperature(tmp_path):
    environ = corner_environ(tmp_path)
    os.remove(environ["SIGNOFF_NETLIST"])
    with pytest.raises(SpiceError):
        bench.Corner(environ)
    corner = bench.Corner(corner_environ(tmp_path, ".param vdd=1.98\n"))
    with pytest.raises(SpiceError):
        corner.header_at(27)


def test_deck_ties_the_code(tmp_path):
    corner = bench.Corner(corner_environ(tmp_path))
    text, blocks = bench.deck(corner, corner.header, [(0, 0), (1e-3, 1.98)], code=5)
    assert blocks == []
    for key, bit in (("trim3", 0), ("trim2", 1), ("trim1", 0), ("trim0", 1)):
        assert f".param {key}={bit}\n" in text
    assert "Rrearm REARM 0 1k" in text
    assert "pwl(0 0 0.001 1.98)" in text


def test_ammeters_in_every_block():
    text, blocks = bench.top_with_ammeters()
    with open(bench.TOP) as f:
        instances = [line.split()[0][1:].lower() for line in f if line[:1] in "xX"]
    assert blocks == instances and len(blocks) == 9
    for name in blocks:
        assert f"Vshare_{name} VDD VDD_{name} 0" in text
    assert " VDD " not in " ".join(line for line in text.splitlines() if line[:1] in "xX")


def test_ramp_times():
    assert bench.seconds("1u") == pytest.approx(1e-6)
    assert bench.seconds("10m") == pytest.approx(1e-2)
    assert bench.seconds("2e-3") == pytest.approx(2e-3)
    with pytest.raises(SpiceError):
        bench.seconds("slow")


def test_dip_shape():
    points = dips.dip(1e-3, 0.5, 1.8)
    expected = [(1e-3, 1.8), (1.001e-3, 0.5), (1.061e-3, 0.5), (1.062e-3, 1.8)]
    assert np.allclose(points, expected, rtol=0, atol=1e-12)


def test_trial_times_back_to_back():
    slots = bench.trial_times([10e-6, 100e-6], 500e-6)
    # set, REARM rise, REARM fall, DET read
    assert np.allclose(slots[0], (500e-6, 501e-6, 511e-6, 551e-6), rtol=0, atol=1e-12)
    assert np.allclose(slots[1], (552e-6, 553e-6, 653e-6, 693e-6), rtol=0, atol=1e-12)


def test_trial_times_refuse_a_bad_width():
    for width in (0, -10e-6):
        with pytest.raises(SpiceError):
            bench.trial_times([10e-6, width], 500e-6)


def test_rearm_wave_pulses_each_trial():
    slots = bench.trial_times([10e-6, 100e-6], 500e-6)
    points = bench.rearm_wave(slots, 1.475)
    times = [t for t, _ in points]
    assert times == sorted(times)
    high = [(t, v) for t, v in points if v > 0]
    # each pulse high from rise + edge to fall, at the held supply
    assert np.allclose(high, [(501.1e-6, 1.475), (511e-6, 1.475), (553.1e-6, 1.475), (653e-6, 1.475)],
                       rtol=0, atol=1e-12)
    assert points[0] == (0, 0) and points[-1][1] == 0


class FakeSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []


def test_ties_follow_the_code():
    session = FakeSession()
    bench.set_ties(session, 0b1010)
    assert session.commands == [
        "alter rtrim3_high = 1000", "alter rtrim3_low = 1e+12",
        "alter rtrim2_high = 1e+12", "alter rtrim2_low = 1000",
        "alter rtrim1_high = 1000", "alter rtrim1_low = 1e+12",
        "alter rtrim0_high = 1e+12", "alter rtrim0_low = 1000",
    ]
