import math
import os

import numpy as np
import pytest

from andonreset.measure import first_crossing
from andonreset.spice import Session, SpiceError, figures, read_wrdata, run_batch

CASES = os.path.join(os.path.dirname(__file__), "cases")
LN2 = math.log(2)


def case(name):
    return os.path.join(CASES, name)


def test_read_wrdata_good():
    data = read_wrdata(case("wrdata_good.txt"), ["v(in)", "v(out)"])
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"].tolist() == [0, 1e-6, 2e-6]
    assert data["v(out)"].tolist() == [0, 0.632, 0.865]
    assert data["v(in)"].tolist() == [0, 1, 1]


@pytest.mark.parametrize("name", ["wrdata_noheader.txt", "wrdata_ragged.txt", "wrdata_text.txt",
                                  "wrdata_onerow.txt", "wrdata_backwards.txt", "wrdata_twoscales.txt",
                                  "wrdata_nan.txt", "wrdata_empty.txt", "no_such_file.txt"])
def test_read_wrdata_garbled(name):
    with pytest.raises(SpiceError):
        read_wrdata(case(name), ["v(out)"])


def test_read_wrdata_missing_name():
    with pytest.raises(SpiceError):
        read_wrdata(case("wrdata_good.txt"), ["v(nosuch)"])


def test_run_batch_rc(tmp_path):
    lines = run_batch(case("rc_batch.sp"), tmp_path)
    got = figures(lines)
    assert got["t50"] == pytest.approx(LN2 * 1e-6, rel=0.01)
    assert got["t50_s"] == pytest.approx(got["t50"], rel=1e-5)
    assert got["threads"] == 1
    data = read_wrdata(tmp_path / "rc.txt", ["v(out)", "v(in)"])
    assert first_crossing(data["time"], data["v(out)"], 0.5, rising=True) == pytest.approx(
        LN2 * 1e-6, rel=0.01)


@pytest.mark.parametrize("name", ["rc_nomeas.sp", "garbled.sp", "no_such_deck.sp"])
def test_run_batch_failures(tmp_path, name):
    with pytest.raises(SpiceError):
        run_batch(case(name), tmp_path)


def test_figures():
    lines = ["t50                 =  6.936531e-07 targ=  7e-07 trig=  1e-09",
             "vrise_v = 1.4875", "Circuit: rc step", "No. of Data Rows : 516", "  indented = 3"]
    assert figures(lines) == {"t50": 6.936531e-07, "vrise_v": 1.4875}
    for bad in ["delay_us = failed", "delay_us = ", "delay_us = nan", "delay_us = 1.2u"]:
        with pytest.raises(SpiceError):
            figures([bad])
    with pytest.raises(SpiceError):
        figures(["code = 3", "code = 4"])


def t50(session):
    return first_crossing(session.vector("time"), session.vector("v(out)"), 0.5, rising=True)


def test_session_alter_and_alterparam():
    with Session() as session:
        session.load(case("rc.sp"))
        session.run("tran 10n 5u")
        assert t50(session) == pytest.approx(LN2 * 1e-6, rel=0.01)
        session.command("alter r1=2k")
        session.run("tran 10n 10u")
        assert t50(session) == pytest.approx(2 * LN2 * 1e-6, rel=0.01)
        session.command("alterparam rval=4k")
        session.command("reset")
        session.run("tran 10n 20u")
        assert t50(session) == pytest.approx(4 * LN2 * 1e-6, rel=0.01)
        with pytest.raises(SpiceError):
            session.vector("v(nosuch)")


def test_session_one_at_a_time():
    session = Session()
    try:
        with pytest.raises(SpiceError):
            Session()
    finally:
        session.close()
    Session().close()


def test_session_errors():
    with Session() as session:
        with pytest.raises(SpiceError):
            session.vector("time")
        with pytest.raises(SpiceError):
            session.run("tran 10n 1u")
        with pytest.raises(SpiceError):
            session.load(case("no_such_deck.sp"))
        session.load(case("rc.sp"))
        with pytest.raises(SpiceError):
            session.run("tran 0 1u")
        with pytest.raises(SpiceError):
            session.command("nosuchcommand")
        session.run("tran 10n 1u")
        session.command("let big = v(out) * 1e308 * 1e308")
        with pytest.raises(SpiceError):
            session.vector("big")
        assert np.all(np.isfinite(session.vector("v(out)")))
    with pytest.raises(SpiceError):
        session.command("echo closed")


def test_session_quit_is_an_exit():
    session = Session()
    with pytest.raises(SpiceError):
        session.command("quit")
    with pytest.raises(SpiceError):
        session.vector("time")
    with Session() as session:
        session.load(case("rc.sp"))
        session.run("tran 10n 5u")
        assert t50(session) == pytest.approx(LN2 * 1e-6, rel=0.01)


def test_session_missing_library(monkeypatch):
    monkeypatch.setenv("NGSPICE_LIBRARY", "/nonexistent/libngspice.so")
    with pytest.raises(SpiceError):
        Session()
    monkeypatch.delenv("NGSPICE_LIBRARY")
    Session().close()


def test_session_recovers_after_a_fatal_error():
    with Session() as session:
        with pytest.raises(SpiceError):
            session.load(case("garbled.sp"))
    with Session() as session:
        session.load(case("rc.sp"))
        session.run("tran 10n 5u")
        assert t50(session) == pytest.approx(LN2 * 1e-6, rel=0.01)
