# ----------------------------------------------------------------------------
# plots.py  datasheet plots from bench traces
# ----------------------------------------------------------------------------
"""plots.py pulse PNG TRACE_10UA TRACE_30UA | plots.py rate PNG MODEL_LOG"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from pixel import measure, model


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


# ---- Rate against signal -----------------------------------------------------
# The model bench prints model_<range>_s<mV>_hz and transistor_<range>_s<mV>_hz
def rate(png, log):
    with open(log) as handle:
        figures = model.parse_figures(handle.read(), log)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for span, colour in ((100, "tab:blue"), (50, "tab:orange")):
        levels = sorted(int(name.split("_s")[1][:-3]) for name in figures
                        if name.startswith(f"model_{span}_s"))
        if not levels:
            raise SystemExit(f"{log}: no model rates for the {span} Hz range")
        signal = [level / 1000 for level in levels]
        axes.plot(signal, [figures[f"model_{span}_s{level}_hz"] for level in levels],
                  color=colour, label=f"model, {span} Hz range")
        axes.plot(signal, [figures[f"transistor_{span}_s{level}_hz"] for level in levels],
                  "o", color=colour, markersize=4, label=f"transistors, {span} Hz range")
    axes.set_xlabel("signal VDARK - VIN (V)")
    axes.set_ylabel("average rate (Hz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) == 4 and argv[0] == "pulse":
        pulse(argv[1], argv[2:4], ["ISEL = 0, 10 uA", "ISEL = 1, 30 uA"])
        return 0
    if len(argv) == 3 and argv[0] == "rate":
        rate(argv[1], argv[2])
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
