"""Figures of the whole-IP transient benches, from the waveforms that a deck writes with wrdata."""

import argparse
import math
import sys

import numpy as np

CLOCK_PERIOD = 20e-9
SETTLE_BAND = 5e-3


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file: {error}") from None
    if len(names) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite values or a time axis that does not rise")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    return start, stop


def resample(time, values, start, stop, points):
    """Uniform samples over [start, stop), so that a window of whole periods carries no leakage."""
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop, points=20000):
    """Complex amplitude of one tone over a window that holds a whole number of its periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    grid, samples = resample(time, values, start, stop, points)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def period_means(time, values, start, stop, period=CLOCK_PERIOD):
    """Means over whole clock periods, which take out the switched-capacitor ripple."""
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise MeasureError("the window is shorter than one clock period")
    edges = start + period * np.arange(count + 1)
    means = []
    for left, right in zip(edges[:-1], edges[1:]):
        grid = np.linspace(left, right, 65)
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / period)
    return edges[:-1] + period / 2, np.array(means)


# FIGURES

def cutoff(frequencies, gains):
    """The -3 dB point against the lowest tone, interpolated linearly in dB between the tones around it."""
    order = np.argsort(frequencies)
    frequencies, gains = np.asarray(frequencies, float)[order], np.asarray(gains, float)[order]
    if len(frequencies) < 2 or np.any(gains <= 0):
        raise MeasureError("a cutoff needs two or more tones with non-zero gain")
    relative = 20 * np.log10(gains / gains[0])
    for index in range(1, len(frequencies)):
        if relative[index] <= -3:
            low, high = relative[index - 1], relative[index]
            return frequencies[index - 1] + (frequencies[index] - frequencies[index - 1]) * (-3 - low) / (high - low)
    raise MeasureError(f"no tone lies 3 dB below the lowest; the last is at {relative[-1]:.2f} dB")


def thd_dbc(time, values, fundamental, start, stop, harmonics=9):
    base = abs(phasor(time, values, fundamental, start, stop))
    if base == 0:
        raise MeasureError("no fundamental")
    rest = [abs(phasor(time, values, order * fundamental, start, stop)) for order in range(2, harmonics + 2)]
    return 20 * math.log10(math.sqrt(sum(level ** 2 for level in rest)) / base)


def drift(time, values, stop, span=1e-6):
    """How far the mean over the last span before stop lies from the mean over the span before it.

    A span of 1 us holds whole periods of the clock and of every tone on the 1 MHz grid, so the
    ripple and the signal that reach vtune drop out and only its settling is left.
    """
    _, earlier = period_means(time, values, stop - 2 * span, stop - span)
    _, last = period_means(time, values, stop - span, stop)
    return float(abs(np.mean(last) - np.mean(earlier)))


def settle_time(time, values, start, stop, band=SETTLE_BAND):
    """Time after start at which the period-averaged value last lies outside the band around its final value."""
    centres, means = period_means(time, values, start, stop)
    final = np.mean(means[centres > stop - 1e-6])
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(means) - 1:
        raise MeasureError("the value never settles within the band before the window ends")
    return float(centres[outside[-1]] + CLOCK_PERIOD / 2 - start)


def overshoot_pct(time, values, step, stop, span=1e-6, averaged=True, period_after=CLOCK_PERIOD):
    """Overshoot of a step response, in % of the step, from clock-period means or from the samples themselves.

    A step of the clock frequency changes the period over which the means must be taken, so the
    means after the step use period_after.
    """
    if averaged:
        _, before = period_means(time, values, step - span, step)
        centres, after = period_means(time, values, step, stop, period_after)
    else:
        before = values[(time >= step - span) & (time < step)]
        centres, after = time[time >= step], values[time >= step]
    initial, final = np.mean(before), np.mean(after[centres > stop - span])
    if abs(final - initial) < 1e-4:
        raise MeasureError("the step moved the value by less than 0.1 mV")
    beyond = (after - final) * np.sign(final - initial)
    return float(max(0.0, np.max(beyond)) / abs(final - initial) * 100)


# BENCHES

def needs(items, what):
    if not items:
        raise MeasureError(f"no {what} given")


def multitone(args, waves):
    needs(args.tones, "tones")
    time = waves["time"]
    start, stop = window(time, args.stop - args.span, args.stop)
    output = waves["v(outp)"] - waves["v(outn)"]
    source = waves["v(inp)"] - waves["v(inn)"]
    gains = [abs(phasor(time, output, tone, start, stop)) / abs(phasor(time, source, tone, start, stop)) for tone in args.tones]
    return [("fc_mhz", cutoff(args.tones, gains) / 1e6), ("vtune_drift_mv", drift(time, waves["v(xdut.vtune)"], stop) * 1e3)]


def thd(args, waves):
    needs(args.tones, "fundamental")
    time = waves["time"]
    start, stop = window(time, args.stop - args.span, args.stop)
    output = waves["v(outp)"] - waves["v(outn)"]
    return [("thd_dbc", thd_dbc(time, output, args.tones[0], start, stop)),
            ("vtune_drift_mv", drift(time, waves["v(xdut.vtune)"], stop) * 1e3)]


def startup(args, waves):
    time, vtune = waves["time"], waves["v(xdut.vtune)"]
    stop = args.stop
    window(time, args.start, stop)
    _, error = period_means(time, waves["v(xdut.v0p)"] - waves["v(xdut.v0n)"] - waves["v(xdut.v1)"] + waves["v(xdut.v2)"], stop - 1e-6, stop)
    _, reference = period_means(time, waves["v(xdut.v1)"] - waves["v(xdut.v2)"], stop - 1e-6, stop)
    return [("settle_us", settle_time(time, vtune, args.start, stop) * 1e6),
            ("lock_error_pct", abs(np.mean(error) / np.mean(reference)) * 100),
            ("vtune_drift_mv", drift(time, vtune, stop) * 1e3)]


def clock_step(args, waves):
    time = waves["time"]
    window(time, args.start - 1e-6, args.stop)
    return [("step_overshoot_pct", overshoot_pct(time, waves["v(xdut.vtune)"], args.start, args.stop, period_after=args.period))]


def common_mode(args, waves):
    """Largest distance of a core node's common mode from vcm, over the last microsecond."""
    needs(args.nodes, "nodes")
    time = waves["time"]
    start, stop = window(time, args.stop - 1e-6, args.stop)
    _, reference = period_means(time, waves["v(vcm)"], start, stop)
    errors = []
    for name in args.nodes:
        _, level = period_means(time, (waves[f"v({name}p)"] + waves[f"v({name}n)"]) / 2, start, stop)
        errors.append(abs(float(np.mean(level - reference))))
    return [("node_cm_error_mv", max(errors) * 1e3)]


def cmfb(args, waves):
    """Common-mode overshoot of the shared core node, sample by sample, then of the replica over clock periods."""
    time = waves["time"]
    window(time, args.start - 1e-6, args.stop)
    shared = (waves["v(xp)"] + waves["v(xn)"]) / 2
    replica = (waves["v(v0p)"] + waves["v(v0n)"]) / 2
    return [("overshoot_pct", overshoot_pct(time, shared, args.start, args.stop, averaged=False)),
            ("overshoot_pct", overshoot_pct(time, replica, args.start, args.stop))]


def supply(args, waves):
    time = waves["time"]
    start, stop = window(time, args.stop - args.span, args.stop)
    _, current = period_means(time, waves["i(vsup)"], start, stop)
    return [("idd_ma", abs(float(np.mean(current))) * 1e3)]


BENCHES = {"multitone": multitone, "thd": thd, "startup": startup, "clock_step": clock_step, "supply": supply,
           "common_mode": common_mode, "cmfb": cmfb}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("waves", help="wrdata file")
    parser.add_argument("--tones", type=float, nargs="*", default=[], help="Hz")
    parser.add_argument("--start", type=float, default=0.0, help="s")
    parser.add_argument("--stop", type=float, required=True, help="s")
    parser.add_argument("--span", type=float, default=1e-6, help="s")
    parser.add_argument("--nodes", nargs="*", default=[], help="node pairs NAMEp and NAMEn")
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD, help="clock period after a clock step, s")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args, read_waves(args.waves))
    except (MeasureError, KeyError) as error:
        print(f"measure.py: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
