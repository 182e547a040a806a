"""Datasheet plots from the waveforms of a sign-off run: python3 doc/plots/plot.py build/signoff/rapgmc/spec"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TONES = {"multitone_low": [1, 5, 7, 8, 9, 10, 11, 12, 14], "multitone_high": [1, 10, 14, 16, 18, 20, 22, 24, 28]}
STOP, SPAN = 8.5e-6, 2e-6


def tone_gains(path, tones):
    waves = measure.read_waves(path)
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]
    source = waves["v(inp)"] - waves["v(inn)"]
    gains = [abs(measure.phasor(time, output, tone * 1e6, STOP - SPAN, STOP)) / abs(measure.phasor(time, source, tone * 1e6, STOP - SPAN, STOP)) for tone in tones]
    return 20 * np.log10(np.array(gains) / gains[0])


def main(runs):
    runs = pathlib.Path(runs)
    here = pathlib.Path(__file__).resolve().parent

    # RESPONSE
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for bench, tones in TONES.items():
        for corner in CORNERS:
            axes.plot(tones, tone_gains(runs / bench / corner / "waves.txt", tones), marker="o", markersize=3,
                      label=f"{bench.split('_')[1]} range, {corner}")
    axes.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("gain against the 1 MHz tone (dB)")
    axes.set_title("Tone gains of the transient multitone, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(here / "response.png", dpi=110)

    # START-UP
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        waves = measure.read_waves(runs / "startup" / corner / "enable.txt")
        centres, means = measure.period_means(waves["time"], waves["v(xdut.vtune)"], 0, 8e-6)
        axes.plot(centres * 1e6, means, label=corner)
    axes.axvline(1, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (us), enable at 1 us")
    axes.set_ylabel("vtune, clock-period mean (V)")
    axes.set_title("Tuning loop start-up from enable, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(here / "startup.png", dpi=110)


if __name__ == "__main__":
    main(sys.argv[1])
