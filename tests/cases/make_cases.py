# ----------------------------------------------------------------------------
# make_cases.py  writes the measurement test traces in this folder
# ----------------------------------------------------------------------------
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent


def write(name, header, rows):
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


# Square wave of 80 Hz, 25 % duty, 0 to 1.2 V
time = np.linspace(0, 40e-3, 4001)
square = np.where((time * 80.0) % 1.0 < 0.25, 1.2, 0.0)
write("square_80hz.txt", ["time", "v(evt)"], zip(time, square))

# Biphasic pulse, 30 uA cathodic 500 us, gap 100 us, anodic 500 us at 29.4 uA
time = np.linspace(0, 2.5e-3, 2501)
cath = np.where((time > 0.1e-3) & (time < 0.6e-3), 3.3, 0.0)
anod = np.where((time > 0.7e-3) & (time < 1.2e-3), 3.3, 0.0)
zero = np.where(time > 1.3e-3, 3.3, 0.0)
current = np.where(cath > 0, -30e-6, 0.0) + np.where(anod > 0, 29.4e-6, 0.0)
header = ["time", "i(vel)", "v(cath)", "v(anod)", "v(zero)"]
write("pulse_short_anod.txt", header, zip(time, current, cath, anod, zero))
current = np.where(cath > 0, -30e-6, 0.0) + np.where(anod > 0, 30.6e-6, 0.0)
write("pulse_long_anod.txt", header, zip(time, current, cath, anod, zero))


# Whole channel at 90 Hz and 0.9 V: events at 12 ms and 12 ms + 1/90 s, each
# starting a pulse 200 us later. The first pulse has a short cathodic phase,
# so a measurement that takes the wrong pulse reads 10 % off.
def ramp_pulse(time, start, stop, rise=2e-6):
    up = np.clip((time - start) / rise + 0.5, 0.0, 1.0)
    down = np.clip((time - stop) / rise + 0.5, 0.0, 1.0)
    return up - down


def chain_trace(name, signal, anodic_us=500.0, events=(12e-3, 12e-3 + 1 / 90.0)):
    edges = []
    for index, t in enumerate(events):
        start = t + 200e-6
        cath_us = 450.0 if index == 0 else 500.0
        anod_start = start + (cath_us + 100.0) * 1e-6
        anod_stop = anod_start + anodic_us * 1e-6
        edges.append((t, start, cath_us, anod_start, anod_stop))

    # Coarse grid plus both ends of every ramp, so linear interpolation is exact
    corners = [e + side * 1e-6 for edge in edges for e in
               (edge[0], edge[0] + 100e-6, edge[1], edge[1] + edge[2] * 1e-6,
                edge[3], edge[4], edge[4] + 1e-3) for side in (-1, 1)]
    time = np.unique(np.concatenate((np.arange(0, 26e-3, 50e-6), corners)))

    evt = sum(ramp_pulse(time, t, t + 100e-6) for t in events)
    cath = np.zeros_like(time)
    anod = np.zeros_like(time)
    zero = np.zeros_like(time)
    for t, start, cath_us, anod_start, anod_stop in edges:
        cath += ramp_pulse(time, start, start + cath_us * 1e-6)
        anod += ramp_pulse(time, anod_start, anod_stop)
        zero += ramp_pulse(time, anod_stop, anod_stop + 1e-3)
    level = np.full_like(time, signal)
    write(name, ["time", "signal", "evt", "cath", "anod", "zero"],
          zip(time, level, evt, cath, anod, zero))


chain_trace("chain_90hz.txt", 0.9)
chain_trace("chain_half_signal.txt", 0.45)
chain_trace("chain_short_anod.txt", 0.9, anodic_us=400.0)
chain_trace("chain_one_event.txt", 0.9, events=(12e-3,))


# ---- Error model parameter sets ------------------------------------------------
# An ideal set (exact capacitors, an OTA of 400 dB, no injection and no front-end
# error) and sets that each carry one known error. Names follow pixel.model.
def model_case(name, changes=(), drop=(), garble=()):
    import sys
    sys.path.insert(0, str(HERE.parent.parent))
    from pixel import model

    values = {key: 0.0 for key in model.parameter_names()}
    values.update(cs_on_100_ff=100.0, cs_on_50_ff=50.0, cw_pf=7.7, cint_pf=10.0, ota_gain_db=400.0)
    values.update(dict(changes))
    with open(HERE / name, "w") as handle:
        handle.write("# error model parameters, written by make_cases.py\n")
        for key, value in values.items():
            if key in drop:
                continue
            text = "7.7.1" if key in garble else f"{value:.9g}"
            handle.write(f"{key} = {text}\n")


model_case("model_ideal.txt")
model_case("model_bow_up.txt", {"pedestal_mv_s550": -7.0})
model_case("model_bow_down.txt", {"pedestal_mv_s550": 7.0})
model_case("model_ota_40db.txt", {"ota_gain_db": 40.0})
model_case("model_dead_zone.txt", {"q_inject_50_fc": -0.05})
model_case("model_missing.txt", drop=("q_window_fc",))
model_case("model_garbled.txt", garble=("cw_pf",))


# ---- Phase edges ----------------------------------------------------------------
# Biphasic pulse of 30 uA with an exponential overshoot at each onset: A uA above
# the setting, decaying with tau. Peak = 30 + A, charge above the setting in the
# first microsecond = A tau (1 - exp(-1 us / tau)).
def edge_trace(name, cath_extra, cath_tau, anod_extra, anod_tau):
    cath_start, anod_start = 0.1e-3, 0.7e-3
    fine = [np.linspace(t, t + 2e-6, 401) for t in (cath_start, anod_start)]
    fine += [np.linspace(t + 2e-6, t + 20e-6, 181) for t in (cath_start, anod_start)]
    time = np.unique(np.concatenate([np.arange(0, 1.5e-3, 1e-6)] + fine
                                    + [np.array([t - 1e-9, t + 1e-9]) for t in (cath_start, 0.6e-3, anod_start, 1.2e-3)]))
    cath = np.where((time > cath_start) & (time < 0.6e-3), 3.3, 0.0)
    anod = np.where((time > anod_start) & (time < 1.2e-3), 3.3, 0.0)
    zero = np.where(time > 1.3e-3, 3.3, 0.0)
    after_cath = np.clip(time - cath_start, 0.0, None)
    after_anod = np.clip(time - anod_start, 0.0, None)
    current = np.where(cath > 0, -(30e-6 + cath_extra * 1e-6 * np.exp(-after_cath / cath_tau)), 0.0)
    current += np.where(anod > 0, 30e-6 + anod_extra * 1e-6 * np.exp(-after_anod / anod_tau), 0.0)
    write(name, ["time", "i(vel)", "v(cath)", "v(anod)", "v(zero)"], zip(time, current, cath, anod, zero))


edge_trace("pulse_edge_cath_high.txt", 30.0, 100e-9, 15.0, 200e-9)
edge_trace("pulse_edge_anod_high.txt", 15.0, 200e-9, 30.0, 100e-9)
