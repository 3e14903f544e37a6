import importlib.util
import os

spec = importlib.util.spec_from_file_location(
    "crossings", os.path.join(os.path.dirname(__file__), "..", "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CASE = ("chain", "powerup", {"tramp": "1m"}, ["delay_us", "rst_edges"], ["por_delay", "por_once"])
MET = ("row por_once, met on the schematic: 1 (at least 1, at most 1) at sf tramp=1m vdd=1.8\n"
       "row por_delay, met on the schematic: 115 us (at least 20, at most 200) at sf tramp=1m vdd=1.8\n")


def result(text, returncode=0):
    figures, rows, errors = crossings.parse(text, "powerup", "sf")
    return crossings.judge(CASE, figures, rows, errors, returncode), figures, rows


def test_a_clean_run_is_ok():
    failures, figures, rows = result("powerup sf tramp=1m vdd=1.8: delay_us=115, rst_edges=1\n" + MET)
    assert failures == []
    assert figures == {"delay_us": "115", "rst_edges": "1"}
    assert crossings.row_text("por_delay", rows, "sf") == "por_delay met: 115 us (at least 20, at most 200)"


def test_a_missed_row_is_written():
    text = ("powerup sf tramp=1m vdd=1.8: delay_us=19, rst_edges=1\n"
            "row por_once, met on the schematic: 1 (at least 1, at most 1) at sf tramp=1m vdd=1.8\n"
            "row por_delay, missed on the schematic: 19 us (at least 20, at most 200) at sf tramp=1m vdd=1.8\n")
    failures, _, _ = result(text, 1)
    assert failures == ["missed: por_delay"]


def test_a_crash_is_written():
    text = "powerup sf tramp=1m vdd=1.8: ngspice: Error: no such vector; see build/x/run.log\n"
    failures, figures, _ = result(text, 1)
    assert failures[0] == "crash"
    assert "no row: por_delay" in failures
    assert figures == {}


def test_no_report_is_a_crash():
    failures, _, _ = result("SIGNOFF ERROR: the deck never uses {vdd}\n", 2)
    assert failures[0] == "crash"


def test_a_missing_figure_is_written():
    failures, _, _ = result("powerup sf tramp=1m vdd=1.8: delay_us=115\n" + MET)
    assert failures == ["no figure: rst_edges"]


def test_a_missing_row_is_written():
    text = ("powerup sf tramp=1m vdd=1.8: delay_us=115, rst_edges=1\n"
            "row por_once, met on the schematic: 1 (at least 1, at most 1) at sf tramp=1m vdd=1.8\n")
    failures, _, _ = result(text)
    assert failures == ["no row: por_delay"]


def test_an_unexplained_exit_is_written():
    failures, _, _ = result("powerup sf tramp=1m vdd=1.8: delay_us=115, rst_edges=1\n" + MET, 1)
    assert failures == ["signoff sim exited 1"]


def test_every_crossing_has_its_supply_and_temperature():
    found = {c["name"]: c for c in crossings.corners()}
    assert (found["ff_hot_lowv"]["process"], found["ff_hot_lowv"]["vdd"], found["ff_hot_lowv"]["temp"]) == \
        ("ff", 1.62, 70)
    assert (found["ss_cold_highv"]["process"], found["ss_cold_highv"]["vdd"], found["ss_cold_highv"]["temp"]) == \
        ("ss", 1.98, 0)
    assert (found["ss_rclow"]["res"], found["ff_rchigh"]["res"]) == ("low", "high")
    assert {found["sf"]["temp"], found["fs"]["temp"]} == {27}
