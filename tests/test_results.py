import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import results  # noqa: E402


def test_item_with_spread():
    got = results.parse("172.813 us (at least 20, at most 200) at ss_cold tramp=1u; 9 values from 48.529 to 172.81")
    assert float(got["value"]) == 172.813
    assert got["unit"] == "us"
    assert got["where"] == "ss_cold tramp=1u"
    assert (got["count"], got["low"], got["high"]) == ("9", "48.529", "172.81")


def test_item_with_outside_count():
    got = results.parse("1.42646 V (at least 1.45, at most 1.55) at ff_hot temp=70; 9 values from 1.4265 to 1.4996, 3 outside")
    assert got["high"] == "1.4996"


def test_margin_nearer_limit_either_side():
    assert results.margin(172.8, "at least 20, at most 200") == pytest.approx(27.2)
    assert results.margin(48.5, "at least 20, at most 200") == pytest.approx(28.5)
    assert results.margin(18.9, "at least 20, at most 200") == pytest.approx(-1.1)
    assert results.margin(0.57, "at most 1") == pytest.approx(0.43)


def test_garbled_item_fails():
    with pytest.raises(ValueError):
        results.parse("no value here")
    with pytest.raises(ValueError):
        results.margin(1.0, "")


def fake_report(tmp_path, name, items, verdict="SIGNOFF OPEN"):
    path = tmp_path / f"{name}.json"
    path.write_text(results.json.dumps({"name": name, "verdict": verdict,
                                        "checks": {"spec": {"items": items, "notes": []}}}))
    return str(path)


def test_rows_of_one_name_stay_in_their_configuration(tmp_path, monkeypatch):
    # a row named alike in the macro's lock and in the skew configuration goes to its own table
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "macro.limits.toml").write_text(
        '[[spec]]\nname = "por_hold"\nfigure = "powerup.hold_min_pct"\nmin = 90\nabout = "locked hold"\n')
    (tmp_path / "signoff" / "andonreset_skew.toml").write_text(
        '[[spec]]\nname = "por_hold"\nfigure = "powerup.hold_min_pct"\nmin = 90\nabout = "skew hold"\n')
    page = tmp_path / "README.md"
    page.write_text("".join(f"<!-- results:{k} -->\n<!-- /results:{k} -->\n"
                            for k in ("locked", "stretch", "project", "skew")))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(results, "FILES", ["README.md"])
    macro = fake_report(tmp_path, "macro", [{"name": "por_hold", "status": "pass",
                                             "text": "98.5 % (at least 90) at ss_cold tramp=1u"}])
    skew = fake_report(tmp_path, "andonreset_skew", [{"name": "por_hold", "status": "fail",
                                                      "text": "85 % (at least 90) at fs_rclow tramp=1u"}])
    results.main(["a run", macro, skew])
    text = page.read_text()
    locked = text.split("<!-- results:locked -->")[1].split("<!-- /results:locked -->")[0]
    skewed = text.split("<!-- results:skew -->")[1].split("<!-- /results:skew -->")[0]
    assert "locked hold" in locked and "98.5 %" in locked and "85 %" not in locked
    assert "skew hold" in skewed and "85 %" in skewed and "-5 %" in skewed and "98.5" not in skewed
    with pytest.raises(ValueError):
        results.main(["a run", fake_report(tmp_path, "nothing", [])])
