"""Figures of one steady-state period of the switching node, from the stage deck's wrdata file."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

PERIOD = 250e-9
DIODE_WINDOW = 30e-9
PWM_WINDOW = 60e-9
LOW_SIDE_WINDOW = 30e-9
SPECTRUM_BAND = (200e6, 500e6)
SPECTRUM_BAND_HF = (400e6, 1000e6)
BAND_WIDTH = 20e6
COLUMNS = ("time", "sw", "i_hs", "i_ls", "gl", "pwm", "avin", "i_avin", "vdd", "i_vdd")
# With --gate the deck's last column is i(v.xdut.vgate_probe), the current into GH.
GATE_PROBE = "i(v.xdut.vgate_probe)"
GATE_COLUMNS = COLUMNS + ("i_gate",)
SETTLED_SHARE = 0.03
GATE_SMOOTHING = 0.25e-9


class WaveError(Exception):
    pass


@dataclass
class Wave:
    """Node, switch currents, low-side gate, PWM and supplies against time; period is set once cut to one."""

    time: np.ndarray
    columns: dict
    period: float = 0.0

    def __getitem__(self, name):
        return self.columns[name]


def read_wave(path):
    """wrdata output written with wr_vecnames and wr_singlescale: a header row, then numbers."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such waveform file")
    with open(path) as stream:
        header = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not header:
        raise WaveError(f"{path}: empty file")
    names = [name.lower() for name in header]
    if len(rows) < 100:
        raise WaveError(f"{path}: {len(rows)} rows, too few for a period")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the header's {len(names)} columns")
    return names, data


def wave_from_file(path, columns):
    """Map the file's vectors onto our column names, in the order COLUMNS gives them."""
    names, data = read_wave(path)
    if columns == GATE_COLUMNS and len(names) == len(COLUMNS):
        raise WaveError(f"{path}: no gate current column {GATE_PROBE}, which --gate needs")
    if len(names) != len(columns):
        raise WaveError(f"{path}: expected {len(columns)} columns ({', '.join(columns)}), found {len(names)}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    if "i_gate" in columns:
        bad = ~np.isfinite(data[:, columns.index("i_gate")])
        if bad.any():
            raise WaveError(f"{path}: the gate current {GATE_PROBE} is not finite at {time[bad][0]*1e9:.3f} ns")
    return Wave(time, {name: data[:, index] for index, name in enumerate(columns)})


def crossing(time, signal, level, rising, start=None, stop=None):
    """Times where the signal crosses the level in one direction, linearly interpolated."""
    above = signal >= level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in steps:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or moment >= start) and (stop is None or moment <= stop):
            times.append(moment)
    return times


def window(time, start, stop):
    return (time >= start) & (time <= stop)


@dataclass
class Edge:
    """One main edge: its start and end levels and its 10 to 90% crossings."""

    rising: bool
    t10: float
    t50: float
    t90: float
    low: float
    high: float

    @property
    def duration(self):
        return abs(self.t90 - self.t10)


def levels(wave, vin):
    """Diode level before the rise and after the fall, and the on level of the middle of the on time."""
    time, node = wave.time, wave["sw"]
    rises = crossing(time, node, 0.5 * vin, True)
    falls = crossing(time, node, 0.5 * vin, False)
    if not rises or not falls:
        raise WaveError("the node never crosses half of VIN in both directions")
    rise, fall = rises[0], next((moment for moment in falls if moment > rises[0]), None)
    if fall is None:
        raise WaveError("no falling edge after the rising edge")
    middle = window(time, rise + 0.25 * (fall - rise), fall - 0.25 * (fall - rise))
    if not middle.any():
        raise WaveError("the on time is too short to find its level")
    on_level = float(np.median(node[middle]))
    before = window(time, rise - DIODE_WINDOW, rise)
    after = window(time, fall, fall + DIODE_WINDOW)
    return float(node[before].min()), on_level, float(node[after].min()), rise, fall


def main_edge(wave, rising, low, high, near):
    """The 10 and 90% crossings of the edge nearest the 50% crossing near, normalised between low and high."""
    time, node = wave.time, wave["sw"]
    span = high - low
    if span <= 0:
        raise WaveError("the on level is not above the diode level")
    levels_at = {share: low + share * span for share in (0.1, 0.5, 0.9)}
    first, last = (0.1, 0.9) if rising else (0.9, 0.1)
    middles = crossing(time, node, levels_at[0.5], rising)
    if not middles:
        raise WaveError(f"the {'rising' if rising else 'falling'} edge has no 50% crossing")
    middle = min(middles, key=lambda moment: abs(moment - near))
    before = crossing(time, node, levels_at[first], rising, stop=middle)
    after = crossing(time, node, levels_at[last], rising, start=middle)
    if not before or not after:
        raise WaveError(f"the {'rising' if rising else 'falling'} edge has no 10 or 90% crossing")
    start, stop = before[-1], after[0]
    return Edge(rising, start if rising else stop, middle, stop if rising else start, low, high)


def erf_edge(time, centre, duration, rising):
    """An ideal normalised erf edge with the given 10 to 90% duration."""
    sigma = duration / (2 * 1.2815515655446004)
    values = 0.5 * (1 + np.vectorize(math.erf)((time - centre) / (sigma * math.sqrt(2))))
    return values if rising else 1 - values


def shape_error(wave, edge, vin):
    """RMS distance from the erf edge of equal 10 to 90% time, over its 1 to 99% span, in % of VIN."""
    sigma = edge.duration / (2 * 1.2815515655446004)
    half_span = 2.3263478740408408 * sigma
    grid = np.linspace(edge.t50 - half_span, edge.t50 + half_span, 801)
    node = np.interp(grid, wave.time, wave["sw"])
    normalised = (node - edge.low) / (edge.high - edge.low)
    difference = (normalised - erf_edge(grid, edge.t50, edge.duration, edge.rising)) * (edge.high - edge.low)
    return 100 * math.sqrt(float(np.mean(difference ** 2))) / vin


def harmonics(time, signal, period, orders):
    """Amplitudes of the given harmonics of a piecewise-linear periodic signal, exactly.

    A piecewise-linear wave has Fourier coefficients set only by its slope changes, so no
    resampling is needed: X(n) = sum(dslope_k exp(-j w t_k)) / (T w^2).
    """
    t = np.append(time - time[0], period)
    if t[-2] >= period:
        raise WaveError("samples reach past the period")
    v = np.append(signal, signal[0])
    slopes = np.diff(v) / np.diff(t)
    changes = slopes - np.roll(slopes, 1)
    amplitudes = []
    for order in orders:
        omega = 2 * math.pi * order / period
        coefficient = np.sum(changes * np.exp(-1j * omega * t[:-1])) / (period * omega ** 2)
        amplitudes.append(2 * abs(coefficient))
    return np.array(amplitudes)


def trapezoid_envelope(frequency, amplitude, width, period, rise):
    """Asymptotic envelope of the harmonics of a trapezoid (0 to 100% edge time rise, 50% width)."""
    flat = 2 * amplitude * width / period
    first = 2 * amplitude / (math.pi * period * frequency)
    second = 2 * amplitude / (math.pi ** 2 * period * frequency ** 2 * rise)
    return min(flat, first, second)


def spectral_margin(wave, vin, t1090, width, band):
    """Least margin in dB of the harmonics in the band under the trapezoid envelope, and the per-band margins."""
    period, (low, high) = wave.period, band
    count = round((high - low) / BAND_WIDTH)
    orders = np.arange(math.ceil(low * period - 1e-6), math.floor(high * period + 1e-6) + 1)
    amplitudes = harmonics(wave.time, wave["sw"], period, orders)
    rise = t1090 / 0.8
    bands = {}
    for order, amplitude in zip(orders, amplitudes):
        frequency = order / period
        envelope = trapezoid_envelope(frequency, vin, width, period, rise)
        margin = 20 * math.log10(envelope / max(amplitude, 1e-30))
        start = low + BAND_WIDTH * min(int((frequency - low) / BAND_WIDTH), count - 1)
        bands[start] = min(bands.get(start, math.inf), margin)
    return min(bands.values()), bands


def shoot_through(wave, iload):
    """Charge where both switches conduct forward current, in % of iload times the period."""
    overlap = np.maximum(0.0, np.minimum(wave["i_hs"], wave["i_ls"]))
    return 100 * np.trapezoid(overlap, wave.time) / (iload * wave.period)


def driver_power(wave):
    """Mean power from AVIN and VDD (the IREF source is fed from VDD) in mW."""
    power = wave["avin"] * wave["i_avin"] + wave["vdd"] * wave["i_vdd"]
    return 1e3 * np.trapezoid(power, wave.time) / wave.period


def transitions(time, signal, low, high):
    """Complete passes from under the low level to over the high level and back, as (time, rising)."""
    state = signal[0] > 0.5 * (low + high)
    found = []
    for index in range(1, len(signal)):
        crossed = signal[index] < low if state else signal[index] > high
        if not crossed:
            continue
        level = low if state else high
        t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
        state = not state
        found.append((moment, state))
    return found


def pwm_pulse(wave):
    """The one PWM rise and fall of the period; anything else is a broken bench, not a faulty period."""
    pwm = wave["pwm"]
    half = 0.5 * (pwm.max() + pwm.min())
    pwm_up = crossing(wave.time, pwm, half, True)
    pwm_down = crossing(wave.time, pwm, half, False)
    if len(pwm_up) != 1 or len(pwm_down) != 1 or pwm_down[0] < pwm_up[0]:
        raise WaveError("the period must hold exactly one PWM pulse, high then low")
    return pwm_up, pwm_down


def edge_faults(wave, vin, low_level, on_level):
    """0 for a good period, 1 for a missing, extra, late or unfinished edge or an idle low side; the reasons; notes on what was not judged."""
    time, node = wave.time, wave["sw"]
    pwm_up, pwm_down = pwm_pulse(wave)
    reasons = []
    span = on_level - low_level
    edges = transitions(time, node, low_level + 0.1 * span, low_level + 0.9 * span)
    rises = [moment for moment, rising in edges if rising]
    falls = [moment for moment, rising in edges if not rising]
    if len(rises) != 1 or len(falls) != 1:
        reasons.append(f"{len(rises)} rises and {len(falls)} falls through 10 to 90%")
    else:
        if not 0 <= rises[0] - pwm_up[0] <= PWM_WINDOW:
            reasons.append("rise not finished within 60 ns of PWM high")
        if not 0 <= falls[0] - pwm_down[0] <= PWM_WINDOW:
            reasons.append("fall not finished within 60 ns of PWM low")
    if on_level < vin - 0.5:
        reasons.append(f"on level {on_level:.3f} V, under VIN - 0.5 V")
    low_start = pwm_down[0] + PWM_WINDOW
    notes = []
    if time[-1] - low_start < LOW_SIDE_WINDOW:
        notes.append("low time too short to judge the low side")
    else:
        off = window(time, low_start + (time[-1] - low_start) / 3, time[-1] - (time[-1] - low_start) / 3)
        if np.median(wave["gl"][off]) < 0.8 * vin:
            reasons.append("low-side gate not driven in the low time")
        if np.median(node[off]) < -0.35:
            reasons.append("node at the diode level in the low time")
    return (1 if reasons else 0), reasons, notes


def period_faults(wave, vin):
    """edge_faults of one period, counting a period whose edges cannot be found as faulty."""
    pwm_pulse(wave)
    try:
        low_before, on_level, low_after, _, _ = levels(wave, vin)
    except WaveError as error:
        return 1, [str(error)], []
    return edge_faults(wave, vin, min(low_before, low_after), on_level)


class GateError(Exception):
    """The gate figures cannot be measured although the main edges are there."""


def mean_magnitude(time, signal, start, stop):
    """Mean of |signal| over [start, stop], the signal linear between samples."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.abs(np.interp(grid, time, signal)), grid)) / (stop - start)


def gate_at_lift_and_landing(wave, edge):
    """Gate current at the node's lift-off and landing, in % of its peak during the edge.

    Lift-off is the last time before the 50% crossing at which the node is still within 3% of
    the swing of its starting level, landing the first time after it at which the node is within
    3% of its final level. The current at an instant is the mean magnitude over +-0.25 ns, and the
    peak is the largest such value between lift-off and landing.
    """
    time, node, gate = wave.time, wave["sw"], wave["i_gate"]
    start_level, final_level = (edge.low, edge.high) if edge.rising else (edge.high, edge.low)
    swing = final_level - start_level
    name = "rising" if edge.rising else "falling"
    lifts = crossing(time, node, start_level + SETTLED_SHARE * swing, edge.rising, stop=edge.t50)
    landings = crossing(time, node, final_level - SETTLED_SHARE * swing, edge.rising, start=edge.t50)
    if not lifts or not landings:
        raise GateError(f"the {name} edge has no lift-off or landing within {100 * SETTLED_SHARE:g}% of its levels")
    lift, landing = lifts[-1], landings[0]

    def current(moment):
        return mean_magnitude(time, gate, moment - GATE_SMOOTHING, moment + GATE_SMOOTHING)

    during = time[window(time, lift, landing)]
    peak = max(current(moment) for moment in np.concatenate(([lift], during, [landing])))
    if not peak > 0:
        raise GateError(f"no gate current during the {name} edge")
    return 100 * current(lift) / peak, 100 * current(landing) / peak


def measure(wave, vin, iload, mode, gate=False):
    low_before, on_level, low_after, rise, fall = levels(wave, vin)
    up = main_edge(wave, True, low_before, on_level, rise)
    down = main_edge(wave, False, low_after, on_level, fall)
    faults, reasons, notes = edge_faults(wave, vin, min(low_before, low_after), on_level)
    t1090 = 0.5 * (up.duration + down.duration)
    figures = {
        "edge_faults": faults,
        "rise_ns": up.duration * 1e9,
        "fall_ns": down.duration * 1e9,
        "shoot_pct": shoot_through(wave, iload),
        "power_mw": driver_power(wave),
        "on_level_v": on_level,
        "diode_level_v": min(low_before, low_after),
    }
    if mode == "slow":
        figures["shape_rise_pct"] = shape_error(wave, up, vin)
        figures["shape_fall_pct"] = shape_error(wave, down, vin)
        figures["margin_db"], _ = spectral_margin(wave, vin, t1090, down.t50 - up.t50, SPECTRUM_BAND)
    else:
        figures["margin_hf_db"], _ = spectral_margin(wave, vin, t1090, down.t50 - up.t50, SPECTRUM_BAND_HF)
    if gate:
        figures["gate_lift_rise_pct"], figures["gate_land_rise_pct"] = gate_at_lift_and_landing(wave, up)
        figures["gate_lift_fall_pct"], figures["gate_land_fall_pct"] = gate_at_lift_and_landing(wave, down)
    return figures, reasons, notes


def one_period(wave, start, period=PERIOD):
    """Cut the wave to [start, start + period), with the time axis from 0."""
    stop = start + period
    if wave.time[0] > start or wave.time[-1] < stop:
        raise WaveError(f"the run covers {wave.time[0]*1e9:.1f} to {wave.time[-1]*1e9:.1f} ns, not the period {start*1e9:.1f} to {stop*1e9:.1f} ns")
    keep = (wave.time >= start) & (wave.time < stop)
    return Wave(wave.time[keep] - start, {name: values[keep] for name, values in wave.columns.items()}, period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/node.txt)")
    parser.add_argument("--mode", choices=("slow", "fast"), required=True)
    parser.add_argument("--vin", type=float, help="default: $SIGNOFF_VIN")
    parser.add_argument("--iload", type=float, help="default: $SIGNOFF_ILOAD")
    parser.add_argument("--start", type=float, default=50e-9, help="start of the period in s")
    parser.add_argument("--edges-as", metavar="NAME",
                        help="also print the rise and the fall time, each as NAME (a row that holds both edges)")
    parser.add_argument("--gate", action="store_true",
                        help=f"read the gate current {GATE_PROBE} from the last column and print the gate_* figures")
    args = parser.parse_args(argv)
    try:
        path = args.file or os.path.join(os.environ["SIGNOFF_DIR"], "node.txt")
        vin = args.vin if args.vin is not None else float(os.environ["SIGNOFF_VIN"])
        iload = args.iload if args.iload is not None else float(os.environ["SIGNOFF_ILOAD"])
    except (KeyError, ValueError) as error:
        print(f"nodewave: missing input {error}", file=sys.stderr)
        return 2
    try:
        wave = one_period(wave_from_file(path, GATE_COLUMNS if args.gate else COLUMNS), args.start)
    except WaveError as error:
        print(f"nodewave: {error}", file=sys.stderr)
        return 1
    try:
        try:
            figures, reasons, notes = measure(wave, vin, iload, args.mode, args.gate)
        except WaveError:
            # A period without both main edges is a faulty period; the edge figures stay unmeasured.
            faults, reasons, notes = period_faults(wave, vin)
            figures = {"edge_faults": faults}
            notes = notes + ["every figure but edge_faults, since the main edges are not both there"]
    except (WaveError, GateError) as error:
        print(f"nodewave: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"nodewave: edge fault: {reason}")
    for note in notes:
        print(f"nodewave: not measured: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.edges_as:
        for name in ("rise_ns", "fall_ns"):
            if name in figures:
                print(f"{args.edges_as} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
