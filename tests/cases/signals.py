"""Node waveforms with known figures, written as the stage deck writes them."""

import math

import numpy as np

COLUMNS = ("time", "v(sw)", "i(vpvin)", "i(vpgnd)", "v(gl)", "v(pwm)", "v(avin)", "i(vavin)", "v(vdd)", "i(vvdd)")
GATE = "i(v.xdut.vgate_probe)"
SETTLED = 0.03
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


def settling(duration, kind):
    """Time from the 50% crossing to 3% from the start or end level of an edge of the given 10 to 90% time."""
    if kind == "erf":
        return 1.8807936081512509 * duration / (2 * 1.2815515655446004)
    return (0.5 - SETTLED) * duration / 0.8


def bell(time, lift, landing, lift_share, landing_share):
    """A Gaussian bell of unit peak whose values at lift and landing are the given shares of its peak."""
    before, after = math.sqrt(-2 * math.log(lift_share)), math.sqrt(-2 * math.log(landing_share))
    sigma = (landing - lift) / (before + after)
    return np.exp(-0.5 * ((time - (lift + before * sigma)) / sigma) ** 2)


def with_gate(columns, shares, rise_ns=6.0, fall_ns=6.0, kind="erf", start=50e-9, width=100e-9,
              rise_peak=5e-3, fall_peak=8e-3, pre_charge=0.0):
    """Add the gate current: a bell on each edge, negative on the rise and positive on the fall.

    shares holds the current at lift-off and landing as shares of the edge's peak, (rise lift,
    rise landing, fall lift, fall landing). pre_charge adds a pulse of that many rise peaks that
    ends 1 ns before lift-off, outside the edge, which the peak must not take.
    The timing arguments must match those of node_period.
    """
    local = columns["time"] - start
    up, down = 40e-9, 40e-9 + width
    rise_lift, rise_landing = up - settling(rise_ns * 1e-9, kind), up + settling(rise_ns * 1e-9, kind)
    fall_lift, fall_landing = down - settling(fall_ns * 1e-9, kind), down + settling(fall_ns * 1e-9, kind)
    current = (-rise_peak * bell(local, rise_lift, rise_landing, shares[0], shares[1])
               + fall_peak * bell(local, fall_lift, fall_landing, shares[2], shares[3]))
    current = current - pre_charge * rise_peak * ((local > rise_lift - 4e-9) & (local < rise_lift - 1e-9))
    return {**columns, GATE: current}


def gated_period(shares, pre_charge=0.0, **options):
    """node_period with the gate current of with_gate, timed like the node."""
    timing = {name: options[name] for name in ("rise_ns", "fall_ns", "kind", "start", "width") if name in options}
    return with_gate(node_period(**options), shares, pre_charge=pre_charge, **timing)


def write(path, columns):
    names = list(COLUMNS) + ([GATE] if GATE in columns else [])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
