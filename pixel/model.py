# ----------------------------------------------------------------------------
# model.py  error model of the average rate
# ----------------------------------------------------------------------------
import math
import pathlib
import re

import numpy as np

# ---- Constants ---------------------------------------------------------------
F_CLK        = 1e4
VDARK        = 1.3
FULL_SCALE   = 1.0
FRAME        = 0.1
LEVELS_MV    = (0, 100, 250, 400, 550, 700, 850, 1000)
RANGES       = (100, 50)
DR_FLOOR_MV  = 1.0
DR_TOLERANCE = 0.1
CS_NOMINAL   = {100: 100e-15, 50: 50e-15}
CW_NOMINAL   = 7.7e-12

SCALARS = ("cs_on_100_ff", "cs_on_50_ff", "cw_pf", "cint_pf", "csum_ff", "ota_gain_db",
           "q_inject_100_fc", "q_inject_50_fc", "q_window_fc")
PER_LEVEL = ("step_resid_100_fc", "step_resid_50_fc", "pedestal_mv", "buffer_offset_mv",
             "droop_mv")
NAME = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


def level_names(prefix):
    return [f"{prefix}_s{level}" for level in LEVELS_MV]


def parameter_names():
    names = list(SCALARS)
    for prefix in PER_LEVEL:
        names += level_names(prefix)
    return names


# ---- Parameters --------------------------------------------------------------
def parse_figures(text, source):
    """Every 'name = number' line; a line that looks like one but fails, fails."""
    figures = {}
    for line in text.splitlines():
        match = NAME.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ModelError(f"{source}: garbled value for {name}: {value}") from error
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} is not finite")
        figures[name] = number
    return figures


def read_parameters(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        stripped = line.strip()
        if stripped and not stripped.startswith("#") and not NAME.match(stripped):
            raise ModelError(f"{path}: unparsed line: {stripped}")
    return check_parameters(parse_figures(text, path), path)


def check_parameters(parameters, source):
    missing = [name for name in parameter_names() if name not in parameters]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    for name in ("cs_on_100_ff", "cs_on_50_ff", "cw_pf", "cint_pf"):
        if parameters[name] <= 0:
            raise ModelError(f"{source}: {name} must be positive")
    return parameters


# ---- Rate equation -----------------------------------------------------------
#   f        = fCLK Q_cycle / Q_window
#   Q_cycle  = CS,on G_step (VDARK - VIN) + q_inject + step residual
#   Q_window = CW VDARK G_window - q_window
#   VIN      = VDARK - signal + pedestal + buffer offset + droop / 2
# With G = 1 and no other term, f = fCLK CS,on signal / (CW VDARK). Charges
# are in coulombs and raise OUT when positive; q_window is what the window
# switches and the OTA offset put back, measured with CW's outer plate at rest.
class Model:
    def __init__(self, parameters):
        p = check_parameters(dict(parameters), "model")
        self.p = p
        self.levels = np.array(LEVELS_MV) * 1e-3
        self.cw = p["cw_pf"] * 1e-12
        self.cint = p["cint_pf"] * 1e-12
        self.csum = p["csum_ff"] * 1e-15
        self.ota_gain = 10 ** (p["ota_gain_db"] / 20)
        self.q_window = p["q_window_fc"] * 1e-15

    def cs_on(self, span):
        return self.p[f"cs_on_{span}_ff"] * 1e-15

    def q_inject(self, span):
        return self.p[f"q_inject_{span}_fc"] * 1e-15

    def term(self, prefix, signal, scale):
        values = np.array([self.p[name] for name in level_names(prefix)]) * scale
        return np.interp(signal, self.levels, values)

    # Closed-loop charge gain of the integrator, feedback factor from its
    # capacitors: transfer cycle with CS on the summing node, window cycle with CW too
    def gain_step(self, span):
        load = self.cint + self.cs_on(span) + self.csum
        return 1 / (1 + load / (self.cint * self.ota_gain))

    def gain_window(self, span):
        load = self.cint + self.cw + self.cs_on(span) + self.csum
        return 1 / (1 + load / (self.cint * self.ota_gain))

    # Held voltage at the VCO input, averaged over a frame
    def vin(self, signal, front_end=True):
        signal = np.asarray(signal, dtype=float)
        if not front_end:
            return VDARK - signal
        error = (self.term("pedestal_mv", signal, 1e-3)
                 + self.term("buffer_offset_mv", signal, 1e-3)
                 + self.term("droop_mv", signal, 1e-3) / 2)
        return VDARK - signal + error

    def charge_per_cycle(self, signal, span, front_end=True):
        vin = self.vin(signal, front_end)
        return (self.cs_on(span) * self.gain_step(span) * (VDARK - vin)
                + self.q_inject(span)
                + self.term(f"step_resid_{span}_fc", signal, 1e-15))

    def window_charge(self, span):
        return self.cw * VDARK * self.gain_window(span) - self.q_window

    def rate(self, signal, span, front_end=True):
        """Average event rate in Hz; a net charge that falls gives no events."""
        rate = F_CLK * self.charge_per_cycle(signal, span, front_end) / self.window_charge(span)
        return np.maximum(rate, 0.0)

    def ideal_rate(self, signal, span):
        return F_CLK * self.cs_on(span) * np.asarray(signal) / (self.cw * VDARK)


# ---- Linearity ---------------------------------------------------------------
def inl_pct(signals, rates):
    """Worst distance from the least-squares line, % of the rate at full scale."""
    signals = np.asarray(signals, dtype=float)
    rates = np.asarray(rates, dtype=float)
    slope, offset = np.polyfit(signals, rates, 1)
    residual = rates - (offset + slope * signals)
    full = rates[np.argmax(signals)]
    if full <= 0:
        raise ModelError("no rate at full scale")
    return 100 * np.max(np.abs(residual)) / full


# ---- Dynamic range -----------------------------------------------------------
# The fit goes through the origin, because a rate that follows brightness must
# vanish in the dark; a fit with an intercept would hide a dark rate or a dead
# zone.
def dynamic_range_db(model, span, noise_rms_v=0.0):
    signals = model.levels[model.levels >= 0.1]
    rates = model.rate(signals, span)
    slope = np.sum(signals * rates) / np.sum(signals * signals)
    grid = np.geomspace(FULL_SCALE, DR_FLOOR_MV * 1e-3, 601)
    rates = model.rate(grid, span)
    spread = 3 * noise_rms_v * slope
    bad = np.abs(rates - slope * grid) + spread > DR_TOLERANCE * slope * grid
    if not bad.any():
        return 20 * math.log10(FULL_SCALE / grid[-1])
    first = np.argmax(bad)
    if first == 0:
        return 0.0
    return 20 * math.log10(FULL_SCALE / grid[first - 1])


# ---- Figures -----------------------------------------------------------------
def evaluate(parameters, hold_noise_v=0.0):
    model = Model(parameters)
    figures = {}
    signals = model.levels[model.levels >= 0.1]
    for span in RANGES:
        figures[f"inl{span}_pct"] = inl_pct(signals, model.rate(signals, span))
        figures[f"fs{span}_model_hz"] = float(model.rate(FULL_SCALE, span))
        figures[f"fs{span}_ideal_hz"] = float(model.ideal_rate(FULL_SCALE, span))
    figures["fs100_core_model_hz"] = float(model.rate(FULL_SCALE, 100, front_end=False))
    figures["dr50_db"] = dynamic_range_db(model, 50, hold_noise_v)
    return model, figures


# ---- Error budget ------------------------------------------------------------
def error_budget(model, span=100):
    """Each term's share of the full-scale rate, % of the design's nominal rate."""
    nominal = F_CLK * CS_NOMINAL[span] * FULL_SCALE / (CW_NOMINAL * VDARK)
    ratio = model.cs_on(span) / model.cw / (CS_NOMINAL[span] / CW_NOMINAL) - 1
    step = model.cs_on(span) * FULL_SCALE
    window = model.cw * VDARK
    fs = FULL_SCALE
    held = model.term("pedestal_mv", fs, 1e-3) + model.term("buffer_offset_mv", fs, 1e-3)
    droop = model.term("droop_mv", fs, 1e-3) / 2
    return {
        f"budget_cs_cw_ratio_{span}_pct":     100 * ratio,
        f"budget_injection_{span}_pct":       100 * model.q_inject(span) / step,
        f"budget_ota_gain_{span}_pct":        100 * (model.gain_step(span) / model.gain_window(span) - 1),
        f"budget_window_switch_{span}_pct":   100 * model.q_window / window,
        f"budget_buffer_pedestal_{span}_pct": -100 * held / fs,
        f"budget_droop_{span}_pct":           -100 * droop / fs,
        f"budget_step_nonlin_{span}_pct":     100 * model.term(f"step_resid_{span}_fc", fs, 1e-15) / step,
        f"budget_sum_{span}_pct":             100 * (float(model.rate(fs, span)) / nominal - 1),
        f"fs{span}_nominal_hz":               nominal,
    }
