import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from andonreset.spice import SpiceError
from model import blocks, fit, parameters
from model import threshold as th

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def known(lam=0.0):
    # V_GS with body effect, 100 nA; string 1 MOhm at code 0, switches near 0 ohm
    stack = th.Stack(v_0=0.45, m_0=0.04, m_1=0.0, gamma=0.4, phi=0.7)
    string = th.String(r_base=800e3, r_trim3=400e3, r_trim2=200e3, r_trim1=100e3, r_trim0=50e3, r_h=200e3,
                       r_on3=1e-3, r_on2=1e-3, r_on1=1e-3, r_on0=1e-3, r_onh=1e-3)
    trip = th.Trip(i_t0=100e-9, lam=lam, v_t0=1.2)
    lag = th.Lag(q_rise=10e-15, t_rise=0.5e-6, q_fall=5e-15, t_fall=1e-6)
    timer = th.Timer(c=2e-12, i_charge0=18e-9, kappa=0.0, v_c0=1.5, v_th0=0.9, mu=0.0, t_lat=1e-6)
    return th.Die(stack, string, trip, lag=lag, timer=timer)


# values worked by hand from the equations, not by the model's code
def test_known_threshold():
    d = known()
    assert th.v_held(0, d) == pytest.approx(1.079378, abs=2e-4)
    assert th.v_held(10, d) == pytest.approx(1.151192, abs=2e-4)
    assert th.v_held(0, d, hyst=False) == pytest.approx(1.050464, abs=2e-4)


def test_known_threshold_with_supply_slope():
    assert th.v_held(0, known(lam=0.1)) == pytest.approx(1.076512, abs=2e-4)


def test_known_threshold_without_body_effect():
    d = known()
    d.stack = th.Stack(v_0=0.5, m_0=0.0, m_1=0.0, gamma=0.0, phi=0.7)
    # 2 V_GS + I_t R: code 5 opens TRIM2 and TRIM0
    assert th.v_held(5, d) == pytest.approx(1.0 + 100e-9 * 1.25e6, abs=1e-5)
    assert th.v_held(15, d) == pytest.approx(1.0 + 100e-9 * 1.75e6, abs=1e-5)


def test_codes_rise_by_their_segments():
    d = known()
    d.stack = th.Stack(v_0=0.5, m_0=0.0, m_1=0.0, gamma=0.0, phi=0.7)
    steps = np.diff([th.v_held(code, d) for code in range(16)])
    assert steps == pytest.approx([100e-9 * 50e3] * 15, abs=1e-6)


def test_ramp_term_known():
    d = known()
    r = th.r_t(0, d)
    # dV/dI of string and stack at 100 nA, 1 MOhm: R, then each V_GS's m/I and body term
    assert r == pytest.approx(2.314585e6, rel=1e-4)
    assert th.ramp_term(1980, 10e-15, 0.5e-6, 2e6) == pytest.approx(9.8894e-3, abs=1e-6)
    assert th.v_rise(0, d, 0) == pytest.approx(th.v_held(0, d))
    assert th.v_rise(0, d, 1980) - th.v_held(0, d) == pytest.approx(
        math.sqrt(2 * 10e-15 * r * 1980) + 1980 * 0.5e-6, abs=1e-9)
    assert th.v_fall(0, d, 1980) < th.v_held(0, d, hyst=False)


def test_release_known():
    d = known()
    slope = 18.0
    held = th.v_held(8, d)
    v_release, delay = th.release(8, d, slope, 1.8)
    lag = th.v_rise(8, d, slope) - held
    assert delay == pytest.approx(lag / slope + 2e-12 * 0.9 / 18e-9 + 1e-6, rel=1e-9)
    assert v_release == pytest.approx(held + slope * delay)
    with pytest.raises(th.ModelError):
        th.release(15, d, slope, 1.0)


def test_search_keeps_bits_at_or_below_the_level():
    d = known()
    levels = [th.v_held(code, d) for code in range(16)]
    for code in range(16):
        assert th.search(d, levels[code] + 1e-6) == code
    assert th.search(d, levels[0] - 1e-3) == 0


def test_fit_recovers_the_stack():
    true = th.Stack(v_0=0.46, m_0=0.041, m_1=-0.003, gamma=0.43, phi=0.66)
    i = np.arange(100e-9, 421e-9, 10e-9)
    raw = {}
    for name, r in (("closed", 0.65e6), ("open", 2.0e6)):
        n2 = i * r
        n1 = n2 + np.array([th.v_gs(a, b, true) for a, b in zip(i, n2)])
        top = n1 + np.array([th.v_gs(a, b, true) for a, b in zip(i, n1)])
        raw[name] = {"i": i, "top": top, "n1": n1, "n2": n2}
    st, residual = fit.stack(raw)
    assert residual < 1e-6
    for name in ("v_0", "m_0", "m_1", "gamma", "phi"):
        assert getattr(st, name) == pytest.approx(getattr(true, name), rel=1e-3, abs=1e-5)


def test_fit_recovers_the_ramp_term():
    d = known()
    held = {(3, True): th.v_held(3, d), (12, True): th.v_held(12, d),
            (3, False): th.v_held(3, d, False), (12, False): th.v_held(12, d, False)}
    ramps = {code: {s: (th.v_rise(code, d, s), th.v_fall(code, d, s)) for s in (660.0, 1980.0, 6600.0)}
             for code in (3, 12)}
    lag, residuals = fit.lag(d, held, ramps)
    assert max(residuals) < 1e-7
    assert lag.q_rise == pytest.approx(10e-15, rel=1e-4)
    assert lag.t_rise == pytest.approx(0.5e-6, rel=1e-4)
    assert lag.q_fall == pytest.approx(5e-15, rel=1e-4)


def fake_ngspice(monkeypatch, files):
    # stands in for ngspice: copies case files into the run's folder, or writes nothing
    def run(deck, folder):
        for name, source in files.items():
            shutil.copy(case(source), os.path.join(folder, name))
        return []
    monkeypatch.setattr(blocks, "run_batch", run)


class FakeCorner:
    def __init__(self, folder):
        self.folder = str(folder)
        self.netlist = "cells.spice"


@pytest.mark.parametrize("files", [{}, {"closed.txt": "model_stack_good.txt"},
                                   {"closed.txt": "model_stack_good.txt", "open.txt": "model_stack_ragged.txt"},
                                   {"closed.txt": "model_stack_good.txt", "open.txt": "model_stack_nan.txt"},
                                   {"closed.txt": "model_stack_good.txt", "open.txt": "model_stack_noprobe.txt"}])
def test_stack_output_missing_or_garbled_fails(tmp_path, monkeypatch, files):
    fake_ngspice(monkeypatch, files)
    with pytest.raises(SpiceError):
        blocks.stack(FakeCorner(tmp_path), "header.spice")


def test_stack_output_read(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, {"closed.txt": "model_stack_good.txt", "open.txt": "model_stack_good.txt"})
    raw = blocks.stack(FakeCorner(tmp_path), "header.spice")
    assert raw["open"]["i"][0] == pytest.approx(100e-9)
    assert raw["open"]["n2"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("name", ["model_trip_never.txt", "model_trip_refok_low.txt", "model_stack_ragged.txt",
                                  "no_such_file.txt"])
def test_trip_output_without_a_decision_fails(tmp_path, monkeypatch, name):
    fake_ngspice(monkeypatch, {"case_0.txt": name} if name != "no_such_file.txt" else {})
    with pytest.raises(SpiceError):
        blocks.trips(FakeCorner(tmp_path), "header.spice", [(3, True)])


def test_trip_output_read(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, {"case_0.txt": "model_trip_good.txt"})
    out = blocks.trips(FakeCorner(tmp_path), "header.spice", [(3, True)])
    assert out[3, True]["v"] == pytest.approx(1.345, abs=1e-3)


@pytest.mark.parametrize("edit", [lambda r: r["die"].pop("trip"), lambda r: r["die"]["string"].update(r_base="x"),
                                  lambda r: r["die"]["stack"].update(v_0=float("nan")),
                                  lambda r: r["die"]["stack"].pop("phi")])
def test_garbled_parameter_set_fails(edit):
    record = parameters.load(case("model_tt_schematic.json"))
    edit(record)
    with pytest.raises(th.ModelError):
        parameters.from_dict(record["die"])


def test_bench_fails_on_a_failed_simulation(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=case("model_bad_header.spice"), SIGNOFF_NETLIST=case("rc.sp"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode != 0
    assert "vrise_err_mv" not in done.stdout


def test_bench_fails_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0


def steps_mv(d):
    levels = [th.v_held(code, d) for code in range(16)]
    return 1e3 * np.diff(levels)


def test_fault_trim_segment_moves_the_models_step():
    # two recorded bench runs at tt (schematic netlists): as drawn, and with the TRIM2 segment doubled
    good = parameters.from_dict(parameters.load(case("model_tt_schematic.json"))["die"])
    bad = parameters.from_dict(parameters.load(case("model_tt_fault_trim_segment.json"))["die"])
    assert bad.string.r_trim2 == pytest.approx(2 * good.string.r_trim2, rel=0.01)
    good_steps, bad_steps = steps_mv(good), steps_mv(bad)
    assert 15 < good_steps.min() and good_steps.max() < 30
    # code 3 to 4 turns TRIM2 on: 8 - 2 - 1 = 5 units instead of 1
    assert bad_steps[3] > 4 * good_steps[3]
    assert bad_steps.max() > 30
    assert bad_steps[7] < 0


def test_generated_segment_fault_moves_the_step():
    d = parameters.from_dict(parameters.load(case("model_tt_schematic.json"))["die"])
    base = steps_mv(d)
    d.string.r_trim2 *= 2
    moved = steps_mv(d)
    assert moved[3] > 4 * base[3]
    assert np.allclose(np.delete(moved, [3, 7, 11]), np.delete(base, [3, 7, 11]), atol=1.0)


def timer_wave(path, level, i_copy, c, v_trip, t_rst=2e-6, columns=("time", "v(vdd)", "v(cap)", "v(wt)", "v(rst)", "icopy")):
    # lo falls at TIMER_START; the copy charges c at i_copy until v_trip, wt falls there, rst t_rst later
    t0 = blocks.TIMER_START
    t = np.arange(0, t0 + blocks.TIMER_RUN, 0.2e-6)
    cap = np.clip((t - t0) * i_copy / c, 0, None)
    t_trip = t0 + v_trip * c / i_copy
    wt = np.where(t < t_trip, level, 0.0)
    rst = np.where(t < t_trip + t_rst, level, 0.0)
    values = {"time": t, "v(vdd)": np.full_like(t, level), "v(cap)": cap, "v(wt)": wt, "v(rst)": rst,
              "icopy": np.where(t >= t0, i_copy, 0.0)}
    np.savetxt(path, np.column_stack([values[name] for name in columns]), header=" ".join(columns), comments="")


def fake_timer(monkeypatch, waves):
    # stands in for ngspice: writes a known timer run for each supply level
    def run(deck, folder):
        level = float(folder.rsplit("_", 1)[1])
        if level in waves:
            timer_wave(os.path.join(folder, "timer.txt"), level, **waves[level])
        return []
    monkeypatch.setattr(blocks, "run_batch", run)


def test_timer_output_read_and_fitted(tmp_path, monkeypatch):
    # 1.8 pF, 9 nA at 1.4 V and 9.9 nA at 1.6 V, trip at 0.48 and 0.50 V: 96 and 90.9 us
    waves = {1.4: dict(i_copy=9e-9, c=1.8e-12, v_trip=0.48), 1.6: dict(i_copy=9.9e-9, c=1.8e-12, v_trip=0.50)}
    fake_timer(monkeypatch, waves)
    raw = blocks.timer(FakeCorner(tmp_path), "header.spice", (1.4, 1.6))
    assert raw[1.4]["t_charge"] == pytest.approx(96e-6, abs=0.3e-6)
    assert raw[1.6]["t_charge"] == pytest.approx(90.909e-6, abs=0.3e-6)
    assert raw[1.4]["charge"] == pytest.approx(1.8e-12 * 0.48, rel=0.01)
    tm = fit.timer(raw)
    assert tm.c == pytest.approx(1.8e-12, rel=0.01)
    assert tm.i_charge0 == pytest.approx(9.45e-9, rel=0.01)
    assert tm.kappa == pytest.approx(0.9e-9 / 0.2 / 9.45e-9, rel=0.02)
    assert tm.v_th0 == pytest.approx(0.49, abs=2e-3)
    assert tm.mu == pytest.approx(0.1, abs=0.02)
    assert tm.t_lat == pytest.approx(2e-6, abs=0.3e-6)


@pytest.mark.parametrize("columns", [("time", "v(vdd)", "v(cap)", "v(wt)", "v(rst)"),
                                     ("time", "v(vdd)", "v(cap)", "v(wt)", "icopy")])
def test_timer_output_missing_a_column_fails(tmp_path, monkeypatch, columns):
    def run(deck, folder):
        timer_wave(os.path.join(folder, "timer.txt"), 1.4, 9e-9, 1.8e-12, 0.48, columns=columns)
        return []
    monkeypatch.setattr(blocks, "run_batch", run)
    with pytest.raises(SpiceError):
        blocks.timer(FakeCorner(tmp_path), "header.spice", (1.4,))


def test_timer_without_a_trip_fails(tmp_path, monkeypatch):
    # the capacitor never reaches the trip inside the run
    fake_timer(monkeypatch, {1.4: dict(i_copy=1e-9, c=1.8e-12, v_trip=0.48)})
    with pytest.raises(SpiceError):
        blocks.timer(FakeCorner(tmp_path), "header.spice", (1.4,))


def test_timer_without_output_fails(tmp_path, monkeypatch):
    fake_timer(monkeypatch, {})
    with pytest.raises(SpiceError):
        blocks.timer(FakeCorner(tmp_path), "header.spice", (1.4,))
