# ----------------------------------------------------------------------------
# drvmc.py  driver imbalance under mismatch beside its DC ratio
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import sys

from pixel.measure import TraceError, worst
from pixel.standin import StandinError, figure

RUN = re.compile(r"^(?P<corner>[a-z_0-9.]+)_sample_(?P<sample>[0-9]+)$")
TRANSIENT = ("post.log", "imbalance_signed_pct")
DC = ("run.log", "ratio_err_pct")


class DrvError(Exception):
    pass


# ---- Samples -----------------------------------------------------------------
# One folder a run, named CORNER_sample_N. Every run must print its figure
# exactly once, or the whole set has no figure.
def sample_runs(folder, log, name):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DrvError(f"no folder {folder}")
    runs = {}
    for run in sorted(folder.iterdir()):
        if RUN.match(run.name):
            try:
                runs[run.name] = figure(run / log, name)
            except StandinError as error:
                raise DrvError(str(error)) from error
    if not runs:
        raise DrvError(f"{folder}: no sample runs")
    return runs


def order(run):
    match = RUN.match(run)
    return match["corner"], int(match["sample"])


# Both figures are signed, positive where the anodic charge or current is the
# larger, so their difference is what the transient adds to the DC ratio.
def pairs(balance_folder, ratio_folder):
    transient = sample_runs(balance_folder, *TRANSIENT)
    dc = sample_runs(ratio_folder, *DC)
    unmatched = sorted(set(transient) ^ set(dc))
    if unmatched:
        raise DrvError(f"samples in one bench only: {', '.join(unmatched)}")
    return [{"run": run, "transient_pct": transient[run], "dc_pct": dc[run],
             "share_pct": transient[run] - dc[run]} for run in sorted(transient, key=order)]


# ---- Statistics --------------------------------------------------------------
def spread(values):
    values = list(values)
    if len(values) < 2:
        raise DrvError(f"{len(values)} samples, two needed")
    count = len(values)
    mean = sum(values) / count
    try:
        largest = worst(values)
    except TraceError as error:
        raise DrvError(str(error)) from error
    return {
        "samples": count,
        "mean": mean,
        "sigma": math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)),
        "worst": largest,
    }


def summary(rows):
    return {key: spread(row[f"{key}_pct"] for row in rows) for key in ("transient", "dc", "share")}


def worst_run(rows):
    if not rows:
        raise DrvError("no samples")
    return max(rows, key=lambda row: abs(row["transient_pct"]))["run"]


# ---- Pulse train -------------------------------------------------------------
def residuals(log_path):
    """Residual before each Zero, in order, and the steady one."""
    try:
        text = open(log_path, errors="replace").read()
        count = len(set(re.findall(r"^residual_([0-9]+)_nc\s*=", text, re.MULTILINE)))
        values = [figure(log_path, f"residual_{number}_nc") for number in range(1, count + 1)]
        steady = figure(log_path, "residual_nc")
    except (OSError, StandinError) as error:
        raise DrvError(str(error)) from error
    if not values or steady != values[-1]:
        raise DrvError(f"{log_path}: residuals do not end in the steady one")
    return values, steady


# ---- Command line ------------------------------------------------------------
USAGE = """usage: python3 -m pixel.drvmc BALANCE RATIO
       python3 -m pixel.drvmc --worst BALANCE RATIO
       python3 -m pixel.drvmc --residual LOG [LOG ...]
BALANCE and RATIO hold drv_balance's and drv_ratio's sample runs."""


def main(argv):
    try:
        if len(argv) == 2 and not argv[0].startswith("-"):
            rows = pairs(*argv)
            figures = summary(rows)
        elif len(argv) == 3 and argv[0] == "--worst":
            print(worst_run(pairs(*argv[1:])))
            return 0
        elif len(argv) >= 2 and argv[0] == "--residual":
            trains = [(log, *residuals(log)) for log in argv[1:]]
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except DrvError as error:
        print(f"drvmc: {error}", file=sys.stderr)
        return 1

    if argv[0] == "--residual":
        for log, values, steady in trains:
            each = " ".join(f"{value:+.4f}" for value in values)
            print(f"{log}: residual_nc = {steady:+.4f} (before each Zero: {each})")
        return 0

    print(f"{'sample':<28}{'imbalance %':>13}{'DC ratio %':>13}{'share %':>13}")
    for row in rows:
        print(f"{row['run']:<28}{row['transient_pct']:>+13.4f}{row['dc_pct']:>+13.4f}{row['share_pct']:>+13.4f}")
    for key, label in (("transient", "imbalance"), ("dc", "DC ratio"), ("share", "transient share")):
        result = figures[key]
        print(f"{label}: {result['samples']} samples, mean {result['mean']:+.4f} %, "
              f"sigma {result['sigma']:.4f} %, worst {result['worst']:+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
