# ----------------------------------------------------------------------------
# test_drvmc.py  known answers of the driver's mismatch pairs
# ----------------------------------------------------------------------------
import pathlib

import pytest

from pixel import drvmc

CASES = pathlib.Path(__file__).parent / "cases"
BALANCE = CASES / "drvmc_balance"


def test_pairs_by_seed():
    rows = drvmc.pairs(BALANCE, CASES / "drvmc_ratio")
    assert [row["run"] for row in rows] == [f"slow_isel_1.0_sample_{n}" for n in (1, 2, 3)]
    assert [row["transient_pct"] for row in rows] == [0.50, -0.70, 0.20]
    assert [row["dc_pct"] for row in rows] == [0.20, -0.45, 0.35]
    assert [row["share_pct"] for row in rows] == pytest.approx([0.30, -0.25, -0.15])


def test_known_summary():
    result = drvmc.summary(drvmc.pairs(BALANCE, CASES / "drvmc_ratio"))
    assert result["transient"]["mean"] == pytest.approx(0.0, abs=1e-12)
    assert result["transient"]["sigma"] == pytest.approx(0.6245, abs=1e-4)
    assert result["transient"]["worst"] == pytest.approx(-0.70)
    assert result["dc"]["mean"] == pytest.approx(0.03333, abs=1e-4)
    assert result["dc"]["sigma"] == pytest.approx(0.42525, abs=1e-4)
    assert result["dc"]["worst"] == pytest.approx(-0.45)
    assert result["share"]["mean"] == pytest.approx(-0.03333, abs=1e-4)
    assert result["share"]["sigma"] == pytest.approx(0.29297, abs=1e-4)
    assert result["share"]["worst"] == pytest.approx(0.30)
    assert result["share"]["samples"] == 3


@pytest.mark.parametrize("values, expected", [([0.5, -0.7], -0.7), ([-0.7, 0.5], -0.7),
                                              ([0.7, -0.5], 0.7), ([-0.5, 0.7], 0.7)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert drvmc.spread(values)["worst"] == expected


def test_worst_sample_is_the_largest_imbalance():
    rows = drvmc.pairs(BALANCE, CASES / "drvmc_ratio")
    assert drvmc.worst_run(rows) == "slow_isel_1.0_sample_2"
    assert drvmc.worst_run(rows[::-1]) == "slow_isel_1.0_sample_2"


@pytest.mark.parametrize("case", ["drvmc_ratio_missing", "drvmc_ratio_garbled", "drvmc_ratio_nolog",
                                  "drvmc_ratio_short", "no_such_folder"])
def test_bad_ratio_runs_fail(case):
    with pytest.raises(drvmc.DrvError):
        drvmc.pairs(BALANCE, CASES / case)


def test_single_sample_fails():
    with pytest.raises(drvmc.DrvError):
        drvmc.spread([0.3])


def test_train_residuals():
    values, steady = drvmc.residuals(CASES / "drvmc_train.log")
    assert values == [-0.0100, -0.0140, -0.0155]
    assert steady == -0.0155


@pytest.mark.parametrize("case", ["drvmc_train_stopped.log", "drvmc_train_gap.log", "no_such.log"])
def test_bad_train_fails(case):
    with pytest.raises(drvmc.DrvError):
        drvmc.residuals(CASES / case)


def test_command_fails_on_a_bad_run(capsys):
    assert drvmc.main([str(BALANCE), str(CASES / "drvmc_ratio_garbled")]) == 1
    assert drvmc.main(["--residual", str(CASES / "drvmc_train_stopped.log")]) == 1
    assert "drvmc:" in capsys.readouterr().err


def test_command_prints_pairs(capsys):
    assert drvmc.main([str(BALANCE), str(CASES / "drvmc_ratio")]) == 0
    out = capsys.readouterr().out
    assert "slow_isel_1.0_sample_2" in out
    assert "transient share: 3 samples, mean -0.0333 %, sigma 0.2930 %, worst +0.3000 %" in out
