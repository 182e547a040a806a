import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def first_order(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# CUTOFF

def exact_corner(corner):
    """Where a first-order response lies 3 dB below its value at 1 MHz."""
    target = first_order(1e6, corner) * 10 ** (-3 / 20)
    return corner * math.sqrt(1 / target ** 2 - 1)


def test_cutoff_of_a_known_pole():
    tones = np.arange(1, 16) * 1e6
    found = measure.cutoff(tones, first_order(tones, 10e6))
    assert found == pytest.approx(exact_corner(10e6), rel=2e-3)


def test_cutoff_tells_apart_twice_the_pole():
    tones = np.arange(1, 31) * 1e6
    assert measure.cutoff(tones, first_order(tones, 20e6)) == pytest.approx(exact_corner(20e6), rel=2e-3)


def test_cutoff_ignores_the_order_of_the_tones():
    tones = np.array([1, 9, 10, 11, 12]) * 1e6
    gains = first_order(tones, 10e6)
    assert measure.cutoff(tones[::-1], gains[::-1]) == pytest.approx(measure.cutoff(tones, gains))


def test_cutoff_takes_the_first_crossing():
    tones = np.array([1, 2, 3, 4]) * 1e6
    gains = np.array([1.0, 0.5, 0.9, 0.4])
    assert measure.cutoff(tones, gains) < 2e6


def test_cutoff_fails_without_a_crossing():
    tones = np.array([1, 2, 3]) * 1e6
    with pytest.raises(measure.MeasureError):
        measure.cutoff(tones, first_order(tones, 100e6))


# TONES

def test_phasor_finds_amplitude_and_phase():
    time = np.linspace(0, 2e-6, 40001)
    values = 0.1 * np.sin(2 * math.pi * 3e6 * time) + 0.05 * np.cos(2 * math.pi * 5e6 * time)
    three = measure.phasor(time, values, 3e6, 0, 2e-6)
    five = measure.phasor(time, values, 5e6, 0, 2e-6)
    assert abs(three) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(three) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert abs(five) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(five) == pytest.approx(0, abs=1e-3)


def test_phasor_refuses_part_of_a_period():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.sin(2 * math.pi * 1.5e6 * time), 1.5e6, 0, 1e-6)


def test_thd_of_two_known_harmonics():
    time = np.linspace(0, 2e-6, 80001)
    omega = 2 * math.pi * 1e6
    values = np.sin(omega * time) + 0.01 * np.sin(2 * omega * time) + 0.005 * np.sin(3 * omega * time + 1)
    assert measure.thd_dbc(time, values, 1e6, 0, 2e-6) == pytest.approx(20 * math.log10(math.sqrt(1e-4 + 2.5e-5)), abs=0.05)


# LOOP FIGURES

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    values = 1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    expected = tau * math.log(1 / 5e-3)
    assert measure.settle_time(time, values, 1e-6, 10e-6) == pytest.approx(expected, abs=0.03e-6)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 4e-6, 40001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.1 * time / 4e-6, 0, 4e-6)


def second_order_step(time, start, initial, final, damping, natural=2 * math.pi * 1e6):
    elapsed = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * elapsed) * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(0.9, 1.0), (1.0, 0.9)])
def test_overshoot_in_either_direction(initial, final):
    time = np.linspace(0, 12e-6, 240001)
    values = second_order_step(time, 2e-6, initial, final, 0.5)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert measure.overshoot_pct(time, values, 2e-6, 12e-6) == pytest.approx(expected, abs=0.5)


def test_overshoot_of_a_damped_step_is_small():
    time = np.linspace(0, 12e-6, 240001)
    values = second_order_step(time, 2e-6, 0.9, 1.0, 0.95)
    assert measure.overshoot_pct(time, values, 2e-6, 12e-6) < 0.5


def test_drift_of_a_ramp():
    time = np.linspace(0, 3e-6, 30001)
    values = 1e-3 * time / 1e-6
    assert measure.drift(time, values, 3e-6) == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_drift_ignores_tones_and_ripple(slope):
    time = np.linspace(0, 3e-6, 300001)
    tones = 2e-3 * np.sin(2 * math.pi * 1e6 * time) + 1e-3 * np.sin(2 * math.pi * 7e6 * time) + 1e-3 * np.sin(2 * math.pi * 50e6 * time)
    assert measure.drift(time, 1.0 + tones, 3e-6) < 1e-5
    assert measure.drift(time, 1.0 + tones + slope * time / 1e-6, 3e-6) == pytest.approx(1e-3, rel=0.01)


def test_period_means_remove_clock_ripple():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.5 + 0.01 * np.sin(2 * math.pi * 50e6 * time)
    _, means = measure.period_means(time, values, 0, 1e-6)
    assert np.max(np.abs(means - 0.5)) < 1e-6


# FILES

def test_multitone_from_a_file(tmp_path, capsys):
    time = np.linspace(0, 3e-6, 60001)
    tones = [1e6, 8e6, 9e6, 10e6, 11e6, 12e6]
    source = sum(0.02 * np.sin(2 * math.pi * tone * time + index) for index, tone in enumerate(tones))
    gains = first_order(tones, 10e6)
    output = sum(0.02 * gain * np.sin(2 * math.pi * tone * time + index) for index, (tone, gain) in enumerate(zip(tones, gains)))
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(outp)": output / 2 + 1, "v(outn)": 1 - output / 2,
                                                 "v(inp)": source / 2 + 1, "v(inn)": 1 - source / 2, "v(xdut.vtune)": 0 * time + 0.9})
    assert measure.main(["multitone", str(path), "--stop", "3e-6", "--tones", *map(str, tones)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fc_mhz"]) == pytest.approx(exact_corner(10e6) / 1e6, rel=3e-3)
    assert float(printed["vtune_drift_mv"]) < 1e-6


def test_missing_file_fails(tmp_path):
    assert measure.main(["thd", str(tmp_path / "absent.txt"), "--stop", "1e-6", "--tones", "1e6"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(outp) v(outn)\n0 1 1\n1e-9 1 oops\n")
    assert measure.main(["thd", str(path), "--stop", "1e-9", "--tones", "1e6"]) == 1


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(outp)": np.sin(2 * math.pi * 1e6 * time)})
    assert measure.main(["thd", str(path), "--stop", "2e-6", "--tones", "1e6"]) == 1


def test_window_outside_the_run_fails(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "i(vsup)": 0 * time - 2e-3})
    assert measure.main(["supply", str(path), "--stop", "2e-6"]) == 1


def test_supply_current_magnitude(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 2001)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "i(vsup)": 0 * time - 2.5e-3})
    assert measure.main(["supply", str(path), "--stop", "2e-6"]) == 0
    assert capsys.readouterr().out.strip() == "idd_ma = 2.5"


def test_raw_overshoot_sees_ringing_that_clock_means_hide():
    time = np.linspace(0, 3e-6, 300001)
    values = second_order_step(time, 2e-6, 1.0, 1.02, 0.3, natural=2 * math.pi * 100e6)
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert measure.overshoot_pct(time, values, 2e-6, 3e-6, averaged=False) == pytest.approx(expected, abs=1)
    assert measure.overshoot_pct(time, values, 2e-6, 3e-6) < expected / 2


@pytest.mark.parametrize("first, second", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_common_mode_takes_the_worst_node(tmp_path, capsys, first, second):
    time = np.linspace(0, 2e-6, 4001)
    flat = 0 * time
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(vcm)": flat + 1.0,
                                                 "v(ap)": flat + 1.1 + first, "v(an)": flat + 0.9 + first,
                                                 "v(bp)": flat + 1.05 + second, "v(bn)": flat + 0.95 + second})
    assert measure.main(["common_mode", str(path), "--stop", "2e-6", "--nodes", "a", "b"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(3.0, rel=1e-3)


def test_cmfb_prints_the_shared_node_then_the_replica(tmp_path, capsys):
    time = np.linspace(0, 8e-6, 800001)
    shared = second_order_step(time, 6e-6, 1.0, 1.02, 0.5, natural=2 * math.pi * 50e6)
    replica = second_order_step(time, 6e-6, 1.0, 1.02, 0.7)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(xp)": shared + 0.1, "v(xn)": shared - 0.1,
                                                 "v(v0p)": replica + 0.1, "v(v0n)": replica - 0.1})
    assert measure.main(["cmfb", str(path), "--start", "6e-6", "--stop", "8e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["overshoot_pct", "overshoot_pct"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.5)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(100 * math.exp(-math.pi * 0.7 / math.sqrt(0.51)), abs=0.5)


def test_overshoot_after_a_clock_step_averages_over_the_new_period():
    time = np.linspace(0, 8e-6, 1600001)
    step = second_order_step(time, 4e-6, 1.0, 1.01, 0.6)
    ripple = np.where(time < 4e-6, 5e-3 * np.sin(2 * math.pi * time / 20e-9), 5e-3 * np.sin(2 * math.pi * (time - 4e-6) / 19e-9))
    expected = 100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert measure.overshoot_pct(time, step + ripple, 4e-6, 8e-6, period_after=19e-9) == pytest.approx(expected, abs=0.3)
    assert abs(measure.overshoot_pct(time, step + ripple, 4e-6, 8e-6) - expected) > 0.5


@pytest.mark.parametrize("bench", ["thd", "multitone", "common_mode"])
def test_missing_tones_or_nodes_fail(tmp_path, bench):
    time = np.linspace(0, 2e-6, 2001)
    flat = 0 * time + 1.0
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(outp)": flat, "v(outn)": flat, "v(inp)": flat,
                                                 "v(inn)": flat, "v(xdut.vtune)": flat, "v(vcm)": flat})
    assert measure.main([bench, str(path), "--stop", "2e-6"]) == 1
