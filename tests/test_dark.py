# ----------------------------------------------------------------------------
# test_dark.py  known answers of the dark rate
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest

from pixel import dark

CASES = pathlib.Path(__file__).parent / "cases"


def test_samples_are_read_by_corner():
    corners = dark.samples(CASES / "dark_runs")
    assert corners == {"slow": [-2.0, -4.0], "tt": [3.0, -1.0, 1.0]}


def test_known_rate():
    result = dark.dark_rate([3.0, -1.0, 1.0])
    assert result["mean_mv"] == pytest.approx(1.0)
    assert result["sigma_mv"] == pytest.approx(2.0)
    assert result["positive"] == 2
    assert result["share_firing"] == pytest.approx(0.5 * math.erfc(-0.5 / math.sqrt(2.0)))
    assert result["rate_3sigma_hz"] == pytest.approx(0.7)


def test_order_does_not_matter():
    assert dark.dark_rate([-1.0, 1.0, 3.0]) == dark.dark_rate([3.0, 1.0, -1.0])


def test_sign_matters():
    low = dark.dark_rate([-2.0, -4.0])
    assert low["positive"] == 0
    assert low["share_firing"] < 0.1
    assert low["rate_3sigma_hz"] == pytest.approx(0.1243, abs=1e-3)
    high = dark.dark_rate([2.0, 4.0])
    assert high["share_firing"] > 0.9
    assert high["rate_3sigma_hz"] == pytest.approx(0.7243, abs=1e-3)


@pytest.mark.parametrize("case", ["dark_garbled", "dark_missing", "no_such_folder"])
def test_bad_input_fails(case):
    with pytest.raises(dark.DarkError):
        dark.samples(CASES / case)


def test_single_sample_fails():
    with pytest.raises(dark.DarkError):
        dark.dark_rate([1.0])
