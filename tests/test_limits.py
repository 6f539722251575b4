import math

import pytest

from trim import limits


def test_binding_rows_of_the_locked_limits():
    rows = limits.binding_rows()
    assert rows == {"f0": (48.5, 51.5), "q": (1.7, 2.3), "gain": (-0.5, 0.5), "offset": (-math.inf, 3)}


def test_corners_of_the_locked_limits():
    found = limits.corners()
    assert list(found) == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert (found["slow_cold"]["vdd"], found["slow_cold"]["temp"]) == (3.0, -20)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("[[corner\n", "cannot read"),
                                           ('[[spec]]\nname = "f0"\nmin = 48.5\n', "has no row q, gain, offset"),
                                           ('[[spec]]\nname = "f0"\n', "names no corner")])
def test_missing_or_broken_limits_fail(tmp_path, monkeypatch, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(limits, "LIMITS", path)
    with pytest.raises(limits.LimitsError, match=message):
        limits.binding_rows() if "row" in message else limits.corners()
