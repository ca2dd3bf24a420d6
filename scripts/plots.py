# ----------------------------------------------------------------------------
# plots.py  datasheet plots from bench traces
# ----------------------------------------------------------------------------
"""plots.py pulse PNG TRACE_10UA TRACE_30UA"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from pixel import measure


# ---- One biphasic pulse ------------------------------------------------------
def pulse(png, traces, labels):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path, label in zip(traces, labels):
        trace = measure.read_trace(path)
        axes.plot(trace["time"] * 1e6, trace["ielec"] * 1e6, label=label, linewidth=1.2)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("electrode current (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) == 4 and argv[0] == "pulse":
        pulse(argv[1], argv[2:4], ["ISEL = 0, 10 uA", "ISEL = 1, 30 uA"])
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
