# ----------------------------------------------------------------------------
# dark.py  dark rate from the dark level's mismatch samples
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import sys

from pixel.standin import StandinError, figure

RATE_HZ_PER_V = 100.0
RUN = re.compile(r"^(?P<corner>[a-z_0-9]+)_sample_(?P<sample>[0-9]+)$")


class DarkError(Exception):
    pass


# ---- Samples -----------------------------------------------------------------
# One folder a run, named CORNER_sample_N, each with the deck's run.log. Every
# run must print dark_mv exactly once, or the corner has no figure.
def samples(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DarkError(f"no folder {folder}")
    corners = {}
    for run in sorted(folder.iterdir()):
        match = RUN.match(run.name)
        if not match:
            continue
        try:
            value = figure(run / "run.log", "dark_mv")
        except StandinError as error:
            raise DarkError(str(error)) from error
        corners.setdefault(match["corner"], {})[int(match["sample"])] = value
    if not corners:
        raise DarkError(f"{folder}: no sample runs")
    return {corner: [runs[n] for n in sorted(runs)] for corner, runs in corners.items()}


# ---- Dark rate ---------------------------------------------------------------
# Signal is VDARK - VIN, so a pixel fires in the dark when it is positive. The
# share comes from a normal law with the samples' mean and sigma; the count of
# positive samples is printed beside it.
def dark_rate(values_mv):
    if len(values_mv) < 2:
        raise DarkError(f"{len(values_mv)} samples, two needed")
    count = len(values_mv)
    mean = sum(values_mv) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values_mv) / (count - 1))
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
