# ----------------------------------------------------------------------------
# dark.py  dark rate from the dark level's mismatch samples
# ----------------------------------------------------------------------------
import math
import sys

from pixel.drvmc import DrvError, order, sample_runs, spread

RATE_HZ_PER_V = 100.0


class DarkError(Exception):
    pass


# ---- Samples -----------------------------------------------------------------
# One folder a run, named CORNER_sample_N, each with the deck's run.log. Every
# run must print dark_mv exactly once, or there is no figure.
def samples(folder):
    try:
        runs = sample_runs(folder, "run.log", "dark_mv")
    except DrvError as error:
        raise DarkError(str(error)) from error
    corners = {}
    for run in sorted(runs, key=order):
        corners.setdefault(order(run)[0], []).append(runs[run])
    return corners


# ---- Dark rate ---------------------------------------------------------------
# Signal is VDARK - VIN, so a pixel fires in the dark when it is positive. The
# share comes from a normal law with the samples' mean and sigma; the count of
# positive samples is printed beside it.
def dark_rate(values_mv):
    try:
        stats = spread(values_mv)
    except DrvError as error:
        raise DarkError(str(error)) from error
    count, mean, sigma = stats["samples"], stats["mean"], stats["sigma"]
    if sigma == 0:
        raise DarkError("samples do not scatter")
    share = 0.5 * math.erfc(-mean / (sigma * math.sqrt(2.0)))
    return {
        "samples": count,
        "mean_mv": mean,
        "sigma_mv": sigma,
        "positive": sum(v > 0 for v in values_mv),
        "share_firing": share,
        "rate_3sigma_hz": max(0.0, mean + 3.0 * sigma) * 1e-3 * RATE_HZ_PER_V,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m pixel.dark FOLDER", file=sys.stderr)
        return 2
    try:
        corners = samples(argv[0])
        figures = {corner: dark_rate(values) for corner, values in corners.items()}
    except DarkError as error:
        print(f"dark: {error}", file=sys.stderr)
        return 1
    for corner, result in figures.items():
        print(f"{corner}: {result['samples']} samples, mean {result['mean_mv']:+.2f} mV, "
              f"sigma {result['sigma_mv']:.2f} mV, {result['positive']} positive, "
              f"share firing {100 * result['share_firing']:.1f} %, "
              f"rate at 3 sigma {result['rate_3sigma_hz']:.2f} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
