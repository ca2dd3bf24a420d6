# ----------------------------------------------------------------------------
# test_model.py  known answers of the error model
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from pixel import model, model_bench

CASES = pathlib.Path(__file__).parent / "cases"
SIGNALS = np.array([0.1, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0])


def load(name):
    return model.Model(model.read_parameters(CASES / name))


def figures(name):
    return model.evaluate(model.read_parameters(CASES / name))[1]


# ---- Ideal set -----------------------------------------------------------------
@pytest.mark.parametrize("span, cs", [(100, 100e-15), (50, 50e-15)])
def test_ideal_set_gives_the_charge_equation(span, cs):
    ideal = load("model_ideal.txt")
    expected = 1e4 * cs * SIGNALS / (7.7e-12 * 1.3)
    assert ideal.rate(SIGNALS, span) == pytest.approx(expected, rel=1e-12)


def test_ideal_full_scale_is_99_9_hz():
    result = figures("model_ideal.txt")
    assert result["fs100_model_hz"] == pytest.approx(99.9001, rel=1e-5)
    assert result["fs50_model_hz"] == pytest.approx(49.9500, rel=1e-5)
    assert result["inl100_pct"] == pytest.approx(0.0, abs=1e-9)


# ---- Known errors --------------------------------------------------------------
# 7 mV more signal at 0.55 V, the mean of the seven levels, leaves the slope
# and lifts the fit by 1/7 of the bump, so the worst residual is 6/7 of
# 0.7 % of full scale.
@pytest.mark.parametrize("case", ["model_bow_up.txt", "model_bow_down.txt"])
def test_bow_gives_its_inl(case):
    result = figures(case)
    assert result["inl100_pct"] == pytest.approx(0.6, rel=1e-6)
    assert result["inl50_pct"] == pytest.approx(0.6, rel=1e-6)


def test_bow_sign_moves_the_rate_both_ways():
    up = load("model_bow_up.txt").rate(0.55, 100)
    down = load("model_bow_down.txt").rate(0.55, 100)
    ideal = load("model_ideal.txt").rate(0.55, 100)
    assert up - ideal == pytest.approx(ideal - down, rel=1e-9)
    assert up > ideal


# A gain of 40 dB takes (CINT + CS) / (100 CINT) from the step and
# (CINT + CW + CS) / (100 CINT) from the window: a gain error with no INL.
def test_ota_gain_gives_its_full_scale_error():
    result = figures("model_ota_40db.txt")
    step = 1 / (1 + 10.1 / 1000)
    window = 1 / (1 + 17.8 / 1000)
    assert result["fs100_model_hz"] == pytest.approx(99.9001 * step / window, rel=1e-5)
    assert result["inl100_pct"] == pytest.approx(0.0, abs=1e-9)


# -0.05 fC a cycle on 50 fF is 1 mV of dead zone. Against the fit through the
# origin the rate is 10 % low at 9.88 mV, which is 40.1 dB below full scale.
def test_dead_zone_sets_the_dynamic_range():
    result = figures("model_dead_zone.txt")
    assert result["dr50_db"] == pytest.approx(20 * math.log10(1 / 9.8755e-3), abs=0.1)
    assert load("model_dead_zone.txt").rate(0.0005, 50) == 0.0


# ---- Bad input -----------------------------------------------------------------
@pytest.mark.parametrize("case", ["model_missing.txt", "model_garbled.txt", "no_such_case.txt"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / case)


@pytest.mark.parametrize("case", ["model_missing.txt", "model_garbled.txt"])
def test_command_exits_non_zero_on_bad_parameters(case):
    assert model_bench.main(["--parameters", str(CASES / case)]) == 1


def test_unset_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main([]) == 1


def test_ngspice_error_line_fails():
    with pytest.raises(model.ModelError):
        model.parse_figures("window_mv = nan\n", "log")


# ---- Capacitors from the netlist ------------------------------------------------
# Coupling from an outer plate to SUM moves no charge over a cycle and must be
# left out of CS,on; coupling to an inner plate counts.
def test_plate_capacitances():
    pairs = [("si1", "so1", 50e-15), ("si2", "so2", 50e-15), ("SUM", "so1", 1e-15),
             ("si1", "so2", 0.5e-15), ("wi", "wo", 7.7e-12), ("SUM", "OUT", 10e-12),
             ("SUM", "VSS", 20e-15), ("VSS", "VSS", 25e-15)]
    result = model_bench.plate_capacitances(pairs)
    assert result["cs_on_100_ff"] == pytest.approx(100.5)
    assert result["cs_on_50_ff"] == pytest.approx(50.0)
    assert result["cw_pf"] == pytest.approx(7.7)
    assert result["cint_pf"] == pytest.approx(10.0)
    assert result["csum_ff"] == pytest.approx(21.0)


# ---- Core deck -------------------------------------------------------------------
# The transistor side of the agreement holds the comparators on OUT, on the
# phases that they see in the channel.
def test_core_deck_loads_out_with_the_comparators():
    deck = model_bench.core_deck(3.3)
    lines = [line.split() for line in deck.splitlines()]
    comparators = [fields for fields in lines if fields and fields[-1] == "vco_cmp"]
    assert len(comparators) == 1
    assert comparators[0][1:10] == ["VDD", "VSS", "OUT", "VDARK", "P1", "P1E", "P2", "PB", "NB"]
    assert sum(1 for fields in lines if fields and fields[-1] == "lvldn") == 2
