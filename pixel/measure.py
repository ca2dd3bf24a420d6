# ----------------------------------------------------------------------------
# measure.py  rate, phase widths and pulse charges from traces
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np


class TraceError(Exception):
    pass


# ---- Trace reading -----------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of
# names, then one time column followed by the vectors.
def read_trace(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise TraceError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise TraceError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TraceError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(trace, name):
    if name not in trace:
        raise TraceError(f"no column {name}")
    return trace[name]


# ---- Edges -------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level):
    """Start and end of every whole high pulse."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    result = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            result.append((start, later[0]))
    return result


def rate_hz(time, value, level):
    """Rate from the first to the second rising edge."""
    rises = crossings(time, value, level, True)
    if len(rises) < 2:
        raise TraceError(f"{len(rises)} rising edges, two needed")
    return 1.0 / (rises[1] - rises[0])


# ---- Charge balance ----------------------------------------------------------
# Charge is integrated from the start of the cathodic phase to the start of
# Zero, so leakage into the electrode during the gap counts against balance.
def balance(time, current, cath, anod, zero, level):
    cathodic = crossings(time, cath, level, True)
    if not len(cathodic):
        raise TraceError("no cathodic phase")
    start = cathodic[0]
    anodic = crossings(time, anod, level, True)
    zeroes = crossings(time, zero, level, True)
    anod_start = next((a for a in anodic if a > start), None)
    zero_start = next((z for z in zeroes if z > start), None)
    if anod_start is None or zero_start is None or zero_start < anod_start:
        raise TraceError("phases out of order")
    q_cath = integrate(time, current, start, anod_start)
    q_total = integrate(time, current, start, zero_start)
    if q_cath == 0:
        raise TraceError("no cathodic charge")
    return {
        "q_cath_nc": -q_cath * 1e9,
        "q_anod_nc": (q_total - q_cath) * 1e9,
        "imbalance_pct": abs(q_total / q_cath) * 100.0,
        "imbalance_signed_pct": -q_total / q_cath * 100.0,
    }


# ---- Phase edges --------------------------------------------------------------
# The setting of each phase is its mean current over the second half of the
# phase. The peak is taken over the first 10 us after the enable crosses
# LEVEL, and the edge charge is the charge above the setting in the first
# microsecond, positive for an overshoot.
EDGE_WINDOW = 10e-6
EDGE_CHARGE_WINDOW = 1e-6


def phase_edge(time, current, start, stop):
    if stop - start < 4 * EDGE_WINDOW:
        raise TraceError("phase too short for its edge")
    magnitude = np.abs(current)
    middle = (start + stop) / 2.0
    setting = integrate(time, magnitude, middle, stop) / (stop - middle)
    if setting <= 0:
        raise TraceError("no current in the phase")
    window = (time >= start) & (time <= start + EDGE_WINDOW)
    if not np.any(window):
        raise TraceError("no samples after the edge")
    peak = float(np.max(magnitude[window]))
    excess = integrate(time, magnitude, start, start + EDGE_CHARGE_WINDOW) - setting * EDGE_CHARGE_WINDOW
    return setting, peak, excess


def phases(time, cath, anod, level, after=-math.inf):
    """First whole cathodic phase that starts after AFTER, and the anodic one after it."""
    cathodic = [p for p in pulses(time, cath, level) if p[0] > after]
    if not cathodic:
        raise TraceError("no whole cathodic phase")
    anodic = [p for p in pulses(time, anod, level) if p[0] > cathodic[0][1]]
    if not anodic:
        raise TraceError("no whole anodic phase after the cathodic one")
    return cathodic[0], anodic[0]


def edges(time, current, cath, anod, level):
    (cath_start, cath_stop), (anod_start, anod_stop) = phases(time, cath, anod, level)
    figures = {}
    ratios = []
    for name, (start, stop) in (("cath", (cath_start, cath_stop)), ("anod", (anod_start, anod_stop))):
        setting, peak, excess = phase_edge(time, current, start, stop)
        figures[f"{name}_setting_ua"] = setting * 1e6
        figures[f"{name}_peak_ua"] = peak * 1e6
        figures[f"{name}_edge_pc"] = excess * 1e12
        ratios.append(peak / setting)
    figures["edge_ratio"] = worst(ratios)
    return figures


# ---- Whole channel -----------------------------------------------------------
# Rate from the first to the second event, against 100 Hz per volt of held
# signal, and the phases of the pulse that the second event starts.
FULL_SCALE_HZ = 100.0
PHASES_US = {"cath_us": 500.0, "gap_us": 100.0, "anod_us": 500.0, "zero_us": 1000.0}


def chain(time, signal, evt, cath, anod, zero, level):
    events = crossings(time, evt, level, True)
    if len(events) < 2:
        raise TraceError(f"{len(events)} events, two needed")
    first, second = events[0], events[1]
    held = float(np.mean(signal[(time >= first) & (time <= second)]))
    rate = 1.0 / (second - first)
    expected = FULL_SCALE_HZ * held
    figures = {
        "signal_v": held,
        "rate_hz": rate,
        "rate_expected_hz": expected,
        "rate_err_pct": abs(rate - expected) / FULL_SCALE_HZ * 100.0,
    }

    (cath_start, cath_end), (anod_start, anod_end) = phases(time, cath, anod, level, after=second)
    zeroes = [p for p in pulses(time, zero, level) if p[0] >= anod_end - 1e-6]
    if not zeroes:
        raise TraceError("no whole Zero phase")
    zero_start, zero_end = zeroes[0]
    widths = {
        "cath_us": (cath_end - cath_start) * 1e6,
        "gap_us": (anod_start - cath_end) * 1e6,
        "anod_us": (anod_end - anod_start) * 1e6,
        "zero_us": (zero_end - zero_start) * 1e6,
    }
    figures.update(widths)
    figures["width_err_pct"] = max(abs(widths[name] / PHASES_US[name] - 1.0) * 100.0 for name in widths)
    figures["err_pct"] = max(figures["rate_err_pct"], figures["width_err_pct"])
    return figures


def cpu_seconds(log_path):
    """ngspice's own analysis time, from its log."""
    try:
        text = open(log_path).read()
    except OSError as error:
        raise TraceError(f"cannot read {log_path}: {error}") from error
    for line in text.splitlines():
        if line.strip().startswith("Total analysis time (seconds)"):
            return float(line.split("=")[1])
    raise TraceError(f"{log_path}: no analysis time")


def integrate(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0)


def worst(values):
    """Largest magnitude, whatever the order."""
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        raise TraceError("no value to pick from")
    return max(values, key=abs)


# ---- Command line ------------------------------------------------------------
USAGE = """usage: balance FILE CURRENT CATH ANOD ZERO LEVEL
       chain FILE LOG
chain reads columns signal, evt, cath, anod and zero, the logic ones as a
share of their supply, and ngspice's log for its analysis time."""


def main(argv):
    try:
        if len(argv) == 7 and argv[0] == "balance":
            trace = read_trace(argv[1])
            figures = balance(column(trace, "time"), column(trace, argv[2]), column(trace, argv[3]),
                              column(trace, argv[4]), column(trace, argv[5]), float(argv[6]))
            figures.update(edges(column(trace, "time"), column(trace, argv[2]), column(trace, argv[3]),
                                 column(trace, argv[4]), float(argv[6])))
        elif len(argv) == 3 and argv[0] == "chain":
            trace = read_trace(argv[1])
            figures = chain(*(column(trace, name) for name in
                              ("time", "signal", "evt", "cath", "anod", "zero")), 0.5)
            figures["cpu_s"] = cpu_seconds(argv[2])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (TraceError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
