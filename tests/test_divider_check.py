import json
import math

import numpy as np
import pytest

from vco24 import divider_check
from vco24.measure import MeasureError

PHASES = 2 * math.pi * np.arange(16) / 16


def write_run(folder, scale=1.0, shift=0.0, pn=(-115.0, -112.0), phases=PHASES):
    folder.mkdir()
    for tag, value in zip(("with", "without"), pn):
        isf = {node: [list(phases), list(scale * np.sin(phases + shift) * 1e12)] for node in ("dp", "tp")}
        (folder / f"divider_{tag}.json").write_text(json.dumps({"figures": {"pn_dbc": value}, "isf": isf}))
    return str(folder)


def test_an_equal_run_differs_by_nothing(tmp_path):
    base = write_run(tmp_path / "base")
    other = write_run(tmp_path / "other", phases=np.sort(np.mod(PHASES + 0.1, 2 * math.pi)))
    rows = divider_check.compare(base, [other])
    assert rows[0]["pn_gain_db"] == pytest.approx(3.0)
    # linear interpolation of 16 samples of a sine leaves about 1.5 %
    assert rows[1]["with_dp_pct"] == pytest.approx(0, abs=2.0)


def test_a_run_twice_as_sensitive_differs_by_100_percent(tmp_path):
    base = write_run(tmp_path / "base")
    rows = divider_check.compare(base, [write_run(tmp_path / "double", scale=2.0)])
    assert rows[1]["without_tp_pct"] == pytest.approx(100.0, rel=1e-6)


def test_a_run_of_the_wrong_sign_differs_by_200_percent(tmp_path):
    base = write_run(tmp_path / "base")
    rows = divider_check.compare(base, [write_run(tmp_path / "negative", scale=-1.0)])
    assert rows[1]["with_dp_pct"] == pytest.approx(200.0, rel=1e-6)


def test_the_difference_is_the_same_in_either_order(tmp_path):
    one = write_run(tmp_path / "one", shift=0.0)
    two = write_run(tmp_path / "two", shift=0.2)
    forward = divider_check.compare(one, [two])[1]["with_dp_pct"]
    backward = divider_check.compare(two, [one])[1]["with_dp_pct"]
    assert forward == pytest.approx(backward, rel=2e-2)
    assert forward == pytest.approx(100 * 2 * math.sin(0.1), rel=3e-2)


def test_a_missing_or_garbled_run_fails(tmp_path):
    base = write_run(tmp_path / "base")
    with pytest.raises(MeasureError):
        divider_check.compare(base, [str(tmp_path / "absent")])
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "divider_with.json").write_text("{not json")
    (broken / "divider_without.json").write_text("{}")
    with pytest.raises(MeasureError):
        divider_check.compare(base, [str(broken)])
    assert divider_check.main([base, str(tmp_path / "absent")]) == 1
