"""Figures of the whole-IP transient benches, from the waveforms that a deck writes with wrdata."""

import argparse
import math
import sys

import numpy as np

SETTLE_BAND = 5e-3
EDGE_FRACTION = 0.01
TURNON_FRACTION = 0.1
LAST_SPAN = 1e-6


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


def read_stimulus(path):
    """Tones, window span and stop time that a deck echoes into its run folder, one name and its values a line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no stimulus file: {error}") from None
    stimulus = {}
    for words in lines:
        try:
            stimulus[words[0].lower()] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: '{' '.join(words)}' is not a name and numbers") from None
    for name, count in (("tones", None), ("span", 1), ("stop", 1)):
        values = stimulus.get(name, [])
        if not values or (count and len(values) != count) or not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"{path}: no valid '{name}' line")
    return stimulus["tones"], stimulus["span"][0], stimulus["stop"][0]


def vector(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveforms")
    return waves[name]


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


def strongest_tone(time, values, start, stop, points=20000):
    """Frequency of the largest line of the window's spectrum, DC left out."""
    _, samples = resample(time, values, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    if np.max(spectrum[1:]) == 0:
        raise MeasureError("the input carries no tone")
    return (1 + int(np.argmax(spectrum[1:]))) / (stop - start)


def period_means(time, values, start, stop, period):
    """Means over whole clock periods, which take out the switched-capacitor ripple.

    A window within 1e-4 periods of a whole number holds that number, so that a period measured a few
    femtoseconds long does not drop the last one.
    """
    periods = (stop - start) / period
    count = round(periods) if abs(periods - round(periods)) < 1e-4 else int(math.floor(periods))
    if count < 1:
        raise MeasureError("the window is shorter than one clock period")
    edges = start + period * np.arange(count + 1)
    means = []
    for left, right in zip(edges[:-1], edges[1:]):
        grid = np.linspace(left, right, 65)
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / period)
    return edges[:-1] + period / 2, np.array(means)


# EDGES

def edge_time(time, values, fraction=EDGE_FRACTION):
    """Time at which a source first passes a fraction of its swing from its first sample to its last.

    With 1 % this is the start of the edge, which for enable tied to a ramping supply is the start of the ramp.
    """
    initial, final = values[0], values[-1]
    if abs(final - initial) < 1e-6:
        raise MeasureError("the source does not step")
    progress = (values - initial) / (final - initial)
    index = int(np.nonzero(progress >= fraction)[0][0])
    before = progress[index - 1]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (fraction - before) / (progress[index] - before))


def rising_edges(time, clock):
    level = (np.max(clock) + np.min(clock)) / 2
    above = clock >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def clock_step(time, clock):
    """Rising edge at which the clock period changes, with the periods before and after; None for a steady clock."""
    edges = rising_edges(time, clock)
    periods = np.diff(edges)
    if len(periods) < 20:
        raise MeasureError(f"the clock has {len(edges)} rising edges, too few to find its period")
    before, after = float(np.median(periods[:len(periods) // 2])), float(np.median(periods[-10:]))
    if abs(after - before) < 0.01 * before:
        return None, before, before
    index = int(np.nonzero(np.abs(periods - after) > 0.01 * after)[0][-1]) + 1
    if np.any(np.abs(periods[:index] - before) > 0.01 * before):
        raise MeasureError("the clock period is not steady before its step")
    return float(edges[index]), before, after


def clock_period(time, waves):
    """Period of a clock that must not step, from v(phi1), to the nearest picosecond.

    The decks type their clock periods in whole picoseconds. The interpolated edges scatter by up to a
    femtosecond, which over 100 clock-period means shifts the last by 0.1 ps, enough to move a drift of
    a few microvolts or a small overshoot in its fourth digit.
    """
    step, period, _ = clock_step(time, vector(waves, "v(phi1)"))
    if step is not None:
        raise MeasureError(f"the clock steps at {step:g} s")
    return round(period * 1e12) / 1e12


def startup_window(time, waves):
    """From the enable edge to the clock step, or to the end of the run where the clock does not step."""
    step, period, _ = clock_step(time, vector(waves, "v(phi1)"))
    start, stop = window(time, edge_time(time, vector(waves, "v(enable)")), step if step else time[-1])
    return start, stop, period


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


def drift(time, values, stop, period, span=LAST_SPAN, tones=()):
    """How far the mean over the last span before stop lies from the mean over the span before it.

    A span of 1 us holds whole clock periods and whole periods of every tone on the 1 MHz grid, so the
    ripple and the signal that reach vtune drop out and only its settling is left. The tones passed in
    are fitted over both spans together with a straight line and taken out first, which removes the
    multitone's 0.5 MHz tone (about 10 uV on vtune) that does not fit the span. Its intermodulation
    products at odd multiples of 0.5 MHz stay in and add a few microvolts.
    """
    centres, means = period_means(time, values, stop - 2 * span, stop, period)
    partial = [tone for tone in tones if abs(tone * span - round(tone * span)) > 1e-6]
    if partial:
        offset = centres - np.mean(centres)
        sinusoids = [wave(2 * math.pi * tone * centres) for tone in tones for wave in (np.cos, np.sin)]
        basis = np.column_stack([np.ones_like(offset), offset, *sinusoids])
        coefficients = np.linalg.lstsq(basis, means, rcond=None)[0]
        means = means - basis[:, 2:] @ coefficients[2:]
    half = len(means) // 2
    return float(abs(np.mean(means[half:]) - np.mean(means[:half])))


def lock_error_pct(time, waves, start, stop, period):
    """Replica loop error as a magnitude, in % of v1 - v2.

    The error is the mean over whole clock periods of (v0p - v0n) - (v1 - v2), over the mean of v1 - v2.
    """
    reference = vector(waves, "v(xdut.v1)") - vector(waves, "v(xdut.v2)")
    replica = vector(waves, "v(xdut.v0p)") - vector(waves, "v(xdut.v0n)")
    _, error = period_means(time, replica - reference, start, stop, period)
    _, level = period_means(time, reference, start, stop, period)
    if np.mean(level) <= 0:
        raise MeasureError("v1 - v2 is not positive")
    return float(abs(np.mean(error)) / np.mean(level) * 100)


def below_turnon_time(time, waves, start, stop, period):
    """Time from start that vtune spends under the turn-on of the triode devices.

    It ends with the last clock period in which the mean of v0p - v0n lies under 10 % of the final
    v1 - v2, where the replica's Gm is under 10 % of its target. The final v1 - v2 is the mean over
    the last microsecond, because v1 - v2 itself is still rising while the bias starts. A replica that
    is still under at the end has not turned on, and fails.
    """
    replica = vector(waves, "v(xdut.v0p)") - vector(waves, "v(xdut.v0n)")
    reference = vector(waves, "v(xdut.v1)") - vector(waves, "v(xdut.v2)")
    _, final = period_means(time, reference, stop - LAST_SPAN, stop, period)
    if np.mean(final) <= 0:
        raise MeasureError("v1 - v2 is not positive")
    centres, means = period_means(time, replica, start, stop, period)
    below = np.nonzero(means < TURNON_FRACTION * np.mean(final))[0]
    if len(below) == 0:
        return 0.0
    if below[-1] == len(means) - 1:
        raise MeasureError("the replica never reaches 10 % of its target Gm")
    return float(centres[below[-1]] + period / 2 - start)


def settle_time(time, values, start, stop, period, band=SETTLE_BAND):
    """Time after start at which the period-averaged value last lies outside the band around its final value.

    A value that never leaves the band around its first period mean has not started, and fails.
    """
    centres, means = period_means(time, values, start, stop, period)
    if np.all(np.abs(means - means[0]) <= band):
        raise MeasureError("the value never leaves its start band")
    final = np.mean(means[centres > stop - LAST_SPAN])
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if outside[-1] == len(means) - 1:
        raise MeasureError("the value never settles within the band before the window ends")
    return float(centres[outside[-1]] + period / 2 - start)


def overshoot_pct(time, values, step, stop, periods=None, span=LAST_SPAN):
    """Overshoot of a step response, in % of the step, from clock-period means or from the samples themselves.

    periods holds the clock periods before and after the step for the means, and None takes the samples.
    A step of the clock frequency changes the period over which the means must be taken.
    """
    if periods:
        period_before, period_after = periods
        _, before = period_means(time, values, step - span, step, period_before)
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

def differential(waves, positive, negative):
    return vector(waves, positive) - vector(waves, negative)


def multitone(args, waves):
    """Cutoff against the lowest tone (0.5 MHz), passband gain at that tone, replica lock and vtune drift.

    Tones, span and stop come from the deck's stimulus file, and the window is the span before stop.
    """
    if not args.stimulus:
        raise MeasureError("no stimulus file given")
    tones, span, stop = read_stimulus(args.stimulus)
    time = waves["time"]
    start, stop = window(time, stop - span, stop)
    period = clock_period(time, waves)
    output = differential(waves, "v(outp)", "v(outn)")
    source = differential(waves, "v(inp)", "v(inn)")
    gains = [abs(phasor(time, output, tone, start, stop)) / abs(phasor(time, source, tone, start, stop)) for tone in tones]
    lowest = int(np.argmin(tones))
    return [("fc_mhz", cutoff(tones, gains) / 1e6),
            ("passband_gain_db", 20 * math.log10(gains[lowest])),
            ("lock_error_pct", lock_error_pct(time, waves, start, stop, period)),
            ("vtune_drift_mv", drift(time, vector(waves, "v(xdut.vtune)"), stop, period, tones=tones) * 1e3)]


def thd(args, waves):
    """THD of the differential output at the deck's one tone, over the span before stop.

    The input's strongest line must lie at that tone, so that a stimulus file that does not match the
    run fails.
    """
    if not args.stimulus:
        raise MeasureError("no stimulus file given")
    tones, span, stop = read_stimulus(args.stimulus)
    if len(tones) != 1:
        raise MeasureError(f"{len(tones)} tones given, where a distortion run has one")
    time = waves["time"]
    start, stop = window(time, stop - span, stop)
    period = clock_period(time, waves)
    strongest = strongest_tone(time, differential(waves, "v(inp)", "v(inn)"), start, stop)
    if abs(strongest - tones[0]) > 0.5 / span:
        raise MeasureError(f"the input's strongest tone lies at {strongest:g} Hz, not at {tones[0]:g} Hz")
    output = differential(waves, "v(outp)", "v(outn)")
    return [("thd_dbc", thd_dbc(time, output, tones[0], start, stop)),
            ("vtune_drift_mv", drift(time, vector(waves, "v(xdut.vtune)"), stop, period, tones=tones) * 1e3)]


def startup(args, waves):
    """Settling, loop error at the end, vtune drift, and time under the triode devices' turn-on."""
    time, vtune = waves["time"], vector(waves, "v(xdut.vtune)")
    start, stop, period = startup_window(time, waves)
    return [("settle_us", settle_time(time, vtune, start, stop, period) * 1e6),
            ("lock_error_pct", lock_error_pct(time, waves, stop - LAST_SPAN, stop, period)),
            ("vtune_drift_mv", drift(time, vtune, stop, period) * 1e3),
            ("below_turnon_us", below_turnon_time(time, waves, start, stop, period) * 1e6)]


def clock_step_bench(args, waves):
    """Overshoot of vtune after the clock's step, to the end of the run."""
    time = waves["time"]
    step, before, after = clock_step(time, vector(waves, "v(phi1)"))
    if step is None:
        raise MeasureError("the clock does not step")
    window(time, step - LAST_SPAN, time[-1])
    overshoot = overshoot_pct(time, vector(waves, "v(xdut.vtune)"), step, time[-1], periods=(before, after))
    return [("step_overshoot_pct", overshoot)]


def supply(args, waves):
    """Supply current over the last microsecond of the start-up window."""
    time = waves["time"]
    _, stop, period = startup_window(time, waves)
    _, current = period_means(time, vector(waves, "i(vsup)"), stop - LAST_SPAN, stop, period)
    return [("idd_ma", abs(float(np.mean(current))) * 1e3)]


def common_mode(args, waves):
    """Largest distance of a core node's common mode from vcm, and from the replica's input common mode
    (v1 + v2)/2, over the last microsecond of the start-up window."""
    if not args.nodes:
        raise MeasureError("no nodes given")
    time = waves["time"]
    _, stop, period = startup_window(time, waves)
    start = stop - LAST_SPAN
    _, reference = period_means(time, vector(waves, "v(vcm)"), start, stop, period)
    _, replica = period_means(time, (vector(waves, "v(xdut.v1)") + vector(waves, "v(xdut.v2)")) / 2, start, stop, period)
    errors, replica_errors = [], []
    for name in args.nodes:
        middle = (vector(waves, f"v({name}p)") + vector(waves, f"v({name}n)")) / 2
        _, level = period_means(time, middle, start, stop, period)
        errors.append(abs(float(np.mean(level - reference))))
        replica_errors.append(abs(float(np.mean(level - replica))))
    return [("node_cm_error_mv", max(errors) * 1e3), ("replica_cm_error_mv", max(replica_errors) * 1e3)]


def cmfb(args, waves):
    """Common-mode overshoot of each core node pair, sample by sample, then of the replica over clock periods.

    The step is the edge of v(step), and the response runs to the end of the run.
    """
    if not args.nodes:
        raise MeasureError("no nodes given")
    time = waves["time"]
    step = edge_time(time, vector(waves, "v(step)"))
    window(time, step - LAST_SPAN, time[-1])
    period = clock_period(time, waves)
    figures = []
    for name in args.nodes:
        level = (vector(waves, f"v({name}p)") + vector(waves, f"v({name}n)")) / 2
        figures.append(("overshoot_pct", overshoot_pct(time, level, step, time[-1])))
    replica = (vector(waves, "v(v0p)") + vector(waves, "v(v0n)")) / 2
    figures.append(("overshoot_pct", overshoot_pct(time, replica, step, time[-1], periods=(period, period))))
    return figures


BENCHES = {"multitone": multitone, "thd": thd, "startup": startup, "clock_step": clock_step_bench, "supply": supply,
           "common_mode": common_mode, "cmfb": cmfb}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("waves", help="wrdata file")
    parser.add_argument("--stimulus", help="file of tones, span and stop that the deck writes")
    parser.add_argument("--nodes", nargs="*", default=[], help="node pairs NAMEp and NAMEn")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.waves)
        if "time" not in waves:
            raise MeasureError("no time column")
        figures = BENCHES[args.bench](args, waves)
    except MeasureError as error:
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
