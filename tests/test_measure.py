# ----------------------------------------------------------------------------
# test_measure.py  known answers of the measurement code
# ----------------------------------------------------------------------------
import math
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


# ---- Phase edges ---------------------------------------------------------------
def edges_of(name):
    trace = measure.read_trace(CASES / name)
    return measure.edges(trace["time"], trace["i(vel)"], trace["v(cath)"], trace["v(anod)"], 1.65)


def test_edge_peaks_and_charges():
    figures = edges_of("pulse_edge_cath_high.txt")
    assert figures["cath_setting_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["cath_peak_ua"] == pytest.approx(60.0, rel=1e-2)
    assert figures["anod_peak_ua"] == pytest.approx(45.0, rel=1e-2)
    assert figures["cath_edge_pc"] == pytest.approx(3.0, rel=2e-2)
    assert figures["anod_edge_pc"] == pytest.approx(15e-6 * 200e-9 * (1 - math.exp(-5)) * 1e12, rel=2e-2)


@pytest.mark.parametrize("name", ["pulse_edge_cath_high.txt", "pulse_edge_anod_high.txt"])
def test_edge_ratio_takes_the_worse_onset(name):
    assert edges_of(name)["edge_ratio"] == pytest.approx(2.0, rel=1e-2)


def test_edge_peaks_follow_their_phase():
    figures = edges_of("pulse_edge_anod_high.txt")
    assert figures["cath_peak_ua"] == pytest.approx(45.0, rel=1e-2)
    assert figures["anod_peak_ua"] == pytest.approx(60.0, rel=1e-2)


def test_flat_pulse_has_no_edge():
    figures = edges_of("pulse_short_anod.txt")
    assert figures["edge_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["anod_setting_ua"] == pytest.approx(29.4, rel=1e-3)


@pytest.mark.parametrize("name", ["pulse_truncated.txt", "pulse_garbled.txt", "missing.txt"])
def test_bad_traces_fail_the_edges(name):
    with pytest.raises(measure.TraceError):
        edges_of(name)


# ---- Whole channel -----------------------------------------------------------
def chain_of(name):
    trace = measure.read_trace(CASES / name)
    return measure.chain(*(trace[key] for key in ("time", "signal", "evt", "cath", "anod", "zero")), 0.5)


def test_chain_rate_and_phases():
    figures = chain_of("chain_90hz.txt")
    assert figures["rate_hz"] == pytest.approx(90.0, rel=1e-4)
    assert figures["rate_expected_hz"] == pytest.approx(90.0, rel=1e-4)
    assert figures["cath_us"] == pytest.approx(500.0, abs=0.5)
    assert figures["gap_us"] == pytest.approx(100.0, abs=0.5)
    assert figures["anod_us"] == pytest.approx(500.0, abs=0.5)
    assert figures["zero_us"] == pytest.approx(1000.0, abs=0.5)
    assert figures["err_pct"] < 0.5


def test_chain_rate_against_half_the_signal():
    figures = chain_of("chain_half_signal.txt")
    assert figures["rate_err_pct"] == pytest.approx(45.0, abs=0.1)
    assert figures["err_pct"] == pytest.approx(45.0, abs=0.1)


def test_chain_short_anodic_phase():
    figures = chain_of("chain_short_anod.txt")
    assert figures["anod_us"] == pytest.approx(400.0, abs=0.5)
    assert figures["width_err_pct"] == pytest.approx(20.0, abs=0.1)


def test_chain_one_event_fails():
    with pytest.raises(measure.TraceError):
        chain_of("chain_one_event.txt")


def test_cpu_time_from_log():
    assert measure.cpu_seconds(CASES / "ngspice_tail.log") == pytest.approx(52.9219)
    with pytest.raises(measure.TraceError):
        measure.cpu_seconds(CASES / "square_80hz.txt")
