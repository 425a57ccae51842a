"""Node waveforms with known figures, written as the stage deck writes them."""

import math

import numpy as np

COLUMNS = ("time", "v(sw)", "i(vpvin)", "i(vpgnd)", "v(gl)", "v(pwm)", "v(avin)", "i(vavin)", "v(vdd)", "i(vvdd)")
PERIOD = 250e-9


def edge(time, centre, duration, rising, kind):
    """A normalised edge: erf or linear (trapezoid), duration from 10 to 90%."""
    if kind == "erf":
        sigma = duration / (2 * 1.2815515655446004)
        value = 0.5 * (1 + np.vectorize(math.erf)((time - centre) / (sigma * math.sqrt(2))))
    else:
        full = duration / 0.8
        value = np.clip((time - centre) / full + 0.5, 0, 1)
    return value if rising else 1 - value


def node_period(vin=4.0, low=0.0, rise_ns=6.0, fall_ns=6.0, kind="erf", start=50e-9, width=100e-9,
                pwm_delay=20e-9, amplitude=None, step=0.05e-9):
    """Columns of one period after a lead-in of start seconds, so a file cuts like the deck's."""
    time = np.arange(0, start + PERIOD + 5e-9, step)
    local = time - start
    up = 40e-9
    amplitude = vin - low if amplitude is None else amplitude
    shape = edge(local, up, rise_ns * 1e-9, True, kind) * edge(local, up + width, fall_ns * 1e-9, False, kind)
    node = low + amplitude * shape
    pwm = np.where((local >= up - pwm_delay) & (local < up + width - pwm_delay), 1.8, 0.0)
    gate = np.where(shape < 0.5, vin, 0.0)
    gate = np.where((local > up - 10e-9) & (local < up + width + 10e-9), 0.0, gate)
    return {
        "time": time, "v(sw)": node, "i(vpvin)": np.zeros_like(time), "i(vpgnd)": np.zeros_like(time),
        "v(gl)": gate, "v(pwm)": pwm, "v(avin)": np.full_like(time, vin), "i(vavin)": np.full_like(time, 1e-3),
        "v(vdd)": np.full_like(time, 1.8), "i(vvdd)": np.full_like(time, 1e-3),
    }


def write(path, columns):
    names = list(COLUMNS)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
