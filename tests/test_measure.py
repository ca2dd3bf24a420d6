# ----------------------------------------------------------------------------
# test_measure.py  known answers of the measurement code
# ----------------------------------------------------------------------------
import pathlib

import pytest

from pixel import measure

CASES = pathlib.Path(__file__).parent / "cases"


def balance_of(name):
    trace = measure.read_trace(CASES / name)
    return measure.balance(trace["time"], trace["i(vel)"], trace["v(cath)"],
                           trace["v(anod)"], trace["v(zero)"], 1.65)


def test_square_wave_rate():
    trace = measure.read_trace(CASES / "square_80hz.txt")
    assert measure.rate_hz(trace["time"], trace["v(evt)"], 0.6) == pytest.approx(80.0, rel=1e-3)


def test_square_wave_width():
    trace = measure.read_trace(CASES / "square_80hz.txt")
    start, stop = measure.pulses(trace["time"], trace["v(evt)"], 0.6)[0]
    assert stop - start == pytest.approx(0.25 / 80.0, rel=2e-3)


def test_charges():
    figures = balance_of("pulse_short_anod.txt")
    assert figures["q_cath_nc"] == pytest.approx(15.0, rel=1e-2)
    assert figures["q_anod_nc"] == pytest.approx(14.7, rel=1e-2)


def test_imbalance_sign_follows_the_short_phase():
    short = balance_of("pulse_short_anod.txt")
    long = balance_of("pulse_long_anod.txt")
    assert short["imbalance_signed_pct"] == pytest.approx(-2.0, abs=0.1)
    assert long["imbalance_signed_pct"] == pytest.approx(2.0, abs=0.1)
    assert short["imbalance_pct"] == pytest.approx(long["imbalance_pct"], abs=0.1)


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0]) == -3.0
    assert measure.worst([-3.0, 1.0]) == -3.0


@pytest.mark.parametrize("name", ["pulse_truncated.txt", "pulse_garbled.txt", "missing.txt"])
def test_bad_traces_fail(name):
    with pytest.raises(measure.TraceError):
        balance_of(name)


def test_single_edge_fails():
    trace = measure.read_trace(CASES / "pulse_short_anod.txt")
    with pytest.raises(measure.TraceError):
        measure.rate_hz(trace["time"], trace["v(cath)"], 1.65)
