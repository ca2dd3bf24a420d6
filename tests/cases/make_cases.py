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
