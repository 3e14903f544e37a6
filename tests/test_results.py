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
