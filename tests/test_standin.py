# ----------------------------------------------------------------------------
# test_standin.py  known answers of the stand-in judge
# ----------------------------------------------------------------------------
import pathlib

import pytest

from pixel import standin

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"


def test_iq_figure_is_read():
    assert standin.figure(CASES / "standin_iq.log", "iq_ua") == pytest.approx(12.3513)


def test_iq_row_is_met():
    row = standin.spec_row(LIMITS, "iq")
    assert standin.judge(row, 12.3513)
    assert not standin.judge(row, row["max"] * 1.01)


def test_stopped_run_is_not_measured():
    with pytest.raises(standin.StandinError):
        standin.figure(CASES / "standin_iq_stopped.log", "iq_ua")


def test_missing_figure_is_not_measured():
    with pytest.raises(standin.StandinError):
        standin.figure(CASES / "standin_iq.log", "f_hz")


def test_unknown_row_is_not_measured():
    with pytest.raises(standin.StandinError):
        standin.spec_row(LIMITS, "no_such_row")


def test_command_fails_without_a_figure(capsys):
    assert standin.main([str(LIMITS), "iq", str(CASES / "standin_iq_stopped.log")]) == 1
    assert "not measured" in capsys.readouterr().out
