import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402


# GROUP DELAY

def test_flat_delay_and_cutoff():
    frequency = np.arange(1, 41) * 0.5e6
    gain = -3 * frequency / 10e6
    phase = np.angle(np.exp(-2j * np.pi * frequency * 30e-9))  # wrapped into (-pi, pi]
    cutoff, _, delay, variation = records.delay_profile(frequency, gain - gain[0], phase)
    assert cutoff == pytest.approx(10.5e6)
    assert delay == pytest.approx(np.full(39, 30e-9))
    assert variation == pytest.approx(0, abs=1e-9)


def test_delay_variation_of_a_known_phase():
    # delay between tones k-1 and k is 30 ns + 1e-15 s/Hz times their sum
    frequency = np.arange(1, 41) * 0.5e6
    gain = -3 * frequency / 10e6
    phase = -2 * np.pi * (30e-9 * frequency + 1e-15 * frequency ** 2)
    cutoff, middle, delay, variation = records.delay_profile(frequency, gain - gain[0], phase)
    assert delay[0] == pytest.approx(30e-9 + 1e-15 * 1.5e6)
    last = delay[middle <= cutoff][-1]
    assert variation == pytest.approx((last - delay[0]) / delay[0])


def test_delay_profile_refuses_odd_records():
    frequency = np.arange(1, 41) * 0.5e6
    with pytest.raises(records.RecordError):
        records.delay_profile(frequency, np.zeros(40), np.zeros(40))
    with pytest.raises(records.RecordError):
        records.delay_profile(frequency[::-1], -frequency / 1e6, np.zeros(40))


# EYE

def nrz(levels, rate, delay, samples_per_bit=80):
    interval = 1 / rate
    time = np.arange(len(levels) * samples_per_bit) * interval / samples_per_bit
    bit_index = np.floor(time / interval + 1e-9).astype(int)
    shifted = np.floor((time - delay) / interval + 1e-9).astype(int)
    return time, bit_index, shifted


def test_eye_of_a_delayed_clean_signal():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 600)
    time, bit_index, shifted = nrz(bits, 10e6, 0.3e-7)
    vout = np.where(shifted >= 0, 0.15 * (2 * bits[np.clip(shifted, 0, None)] - 1), -0.15)
    opening, width, delay = records.eye(time, bits[bit_index], vout, 10e6)
    assert opening == pytest.approx(0.3)
    assert width >= 0.9
    assert 0.3 < delay < 1.3


def test_eye_with_known_intersymbol_interference():
    rng = np.random.default_rng(8)
    bits = rng.integers(0, 2, 600)
    symbols = 2 * bits - 1
    time, bit_index, _ = nrz(bits, 10e6, 0)
    previous = np.concatenate([[-1], symbols[:-1]])
    vout = 0.15 * symbols[bit_index] + 0.03 * previous[bit_index]
    opening, _, _ = records.eye(time, bits[bit_index], vout, 10e6)
    assert opening == pytest.approx(0.24)


def test_eye_refuses_one_level():
    bits = np.ones(600, dtype=int)
    time, bit_index, _ = nrz(bits, 10e6, 0)
    with pytest.raises(records.RecordError):
        records.eye(time, bits[bit_index], np.full(time.size, 0.15), 10e6)


# SPECTRUM

def test_spectrum_peaks_at_its_tone():
    time = np.arange(200000) * 1e-9
    vout = np.sin(2 * np.pi * 5e6 * time)
    frequency, density = records.spectrum(time, vout)
    assert frequency[np.argmax(density)] == pytest.approx(5e6, rel=0.02)
    assert records.level_at(frequency, density, 5e6) > -3
    assert records.level_at(frequency, density, 20e6) < -60


# FILES

def test_tables_refuse_missing_garbled_and_odd_values(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_table(tmp_path / "none.txt", 3)
    path = tmp_path / "record.txt"
    path.write_text("# header\n" + "1 2 3\n" * 12)
    assert records.read_table(path, 3).shape == (12, 3)
    path.write_text("# header\n" + "1 2 3\n" * 11 + "1 x 3\n")
    with pytest.raises(records.RecordError):
        records.read_table(path, 3)
    path.write_text("# header\n" + "1 2 3\n" * 11 + "1 nan 3\n")
    with pytest.raises(records.RecordError):
        records.read_table(path, 3)
    path.write_text("# header\n" + "1 2\n" * 12)
    with pytest.raises(records.RecordError):
        records.read_table(path, 3)
