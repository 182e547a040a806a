#!/usr/bin/env python3
"""Group delay, PRBS eyes and output spectra from the long records of the model's records testbench."""

import argparse
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.exists():
        raise RecordError(f"no record {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != columns:
        raise RecordError(f"{path}: expected rows of {columns} numbers")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not a number")
    return table


# GROUP DELAY

def delay_profile(frequency, gain_db, phase):
    """Cutoff (-3 dB from the lowest tone, between tones), group delay between tones and its variation
    up to the cutoff, as a share of the delay between the two lowest tones."""
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("tone frequencies must rise")
    below = np.nonzero(gain_db < gain_db[0] - 3)[0]
    if below.size == 0:
        raise RecordError("no tone falls 3 dB below the lowest")
    k = below[0]
    edge = gain_db[0] - 3
    cutoff = frequency[k - 1] + (gain_db[k - 1] - edge) / (gain_db[k - 1] - gain_db[k]) * (frequency[k] - frequency[k - 1])
    unwrapped = np.unwrap(phase)
    delay = -np.diff(unwrapped) / (2 * np.pi * np.diff(frequency))
    middle = (frequency[1:] + frequency[:-1]) / 2
    passband = delay[middle <= cutoff]
    variation = (passband.max() - passband.min()) / delay[0]
    return cutoff, middle, delay, variation


# EYE

def eye(time, bits, vout, rate, settle_bits=127, steps_per_interval=40):
    """Vertical opening at the best sampling delay after each bit's start, and the share of the unit
    interval over which the eye stays open around that delay."""
    interval = 1 / rate
    index = np.floor(time / interval + 1e-9).astype(int)
    transmitted = {}
    for i, b in zip(index, bits):
        transmitted.setdefault(i, int(b))
    last = max(transmitted)
    delays = np.arange(4 * steps_per_interval) / steps_per_interval
    openings = []
    for delay in delays:
        k = np.arange(settle_bits, last - 4)
        values = np.interp((k + delay) * interval, time, vout)
        levels = np.array([transmitted[i] for i in k])
        if levels.min() == levels.max():
            raise RecordError("the record holds only one level")
        openings.append(values[levels == 1].min() - values[levels == 0].max())
    openings = np.array(openings)
    best = int(np.argmax(openings))
    start, stop = best, best
    while start > 0 and openings[start - 1] > 0:
        start -= 1
    while stop < len(openings) - 1 and openings[stop + 1] > 0:
        stop += 1
    width = min(1.0, (stop - start + 1) / steps_per_interval) if openings[best] > 0 else 0.0
    return openings[best], width, delays[best]


# SPECTRUM

def spectrum(time, vout, segment=8192):
    """Power spectral density of the output by Welch's method with a Hann window, in dB relative to its
    largest value, on a uniform resampling of the record."""
    step = np.median(np.diff(time))
    if step <= 0:
        raise RecordError("record times must rise")
    uniform = np.arange(time[0], time[-1], step)
    values = np.interp(uniform, time, vout)
    if values.size < segment:
        raise RecordError("record shorter than one spectrum segment")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, values.size - segment + 1, segment // 2):
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
        count += 1
    frequency = np.fft.rfftfreq(segment, step)
    return frequency, 10 * np.log10(power / power.max() + 1e-30)


def level_at(frequency, density_db, target):
    return float(np.interp(target, frequency, density_db))


# REPORT

def report(folder, plot=None):
    folder = Path(folder)
    lines = []
    for name, rate in (("low", 12.5e6), ("high", 25e6)):
        table = read_table(folder / f"response_{name}.txt", 3)
        cutoff, middle, delay, variation = delay_profile(table[:, 0], table[:, 1], table[:, 2])
        lines.append(f"{name} range: cutoff {cutoff / 1e6:.3f} MHz, group delay {delay[0] * 1e9:.2f} ns at "
                     f"{middle[0] / 1e6:.2f} MHz, variation up to the cutoff {100 * variation:.2f} %")
        for fraction in (0.25, 0.5, 0.75, 1.0):
            at = np.interp(fraction * cutoff, middle, delay)
            lines.append(f"  group delay at {fraction:.2f} fc: {at * 1e9:.2f} ns")
        record = read_table(folder / f"prbs_{name}.txt", 4)
        opening, width, phase = eye(record[:, 0], record[:, 1], record[:, 3], rate)
        lines.append(f"  PRBS7 at {rate / 1e6:g} Mbit/s, 300 mVpp in: eye opening {opening * 1e3:.1f} mV, open over "
                     f"{100 * width:.0f} % of the unit interval, best sampling {phase:.2f} UI after the bit")
        frequency, density = spectrum(record[:, 0], record[:, 3])
        levels = ", ".join(f"{level_at(frequency, density, m * cutoff):.1f} dB at {m:g} fc" for m in (0.5, 1, 2, 3))
        lines.append(f"  output spectrum of the PRBS record against its peak: {levels}")
        if plot is not None:
            plot[name] = (record, rate, phase)
    return lines


def draw_eyes(eyes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    for axis, (name, (record, rate, _)) in zip(axes, eyes.items()):
        interval = 1 / rate
        time, vout = record[:, 0], record[:, 3]
        keep = time > 127 * interval
        folded = np.mod(time[keep], 2 * interval) / interval
        axis.plot(folded, vout[keep] * 1e3, ",", color="tab:blue")
        axis.set_title(f"{name} range, {rate / 1e6:g} Mbit/s")
        axis.set_xlabel("UI")
        axis.set_ylabel("mV")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the records testbench's run")
    parser.add_argument("--eye-plot", help="PNG of both eyes")
    arguments = parser.parse_args(argv)
    eyes = {}
    for line in report(arguments.folder, eyes):
        print(line)
    if arguments.eye_plot:
        draw_eyes(eyes, arguments.eye_plot)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
