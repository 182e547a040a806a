import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

STEP = 0.5e-9
PERIOD = 20e-9


def first_order(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


def exact_corner(corner, reference):
    """Where a first-order response lies 3 dB below its value at the reference tone."""
    target = first_order(reference, corner) * 10 ** (-3 / 20)
    return corner * math.sqrt(1 / target ** 2 - 1)


def second_order_step(time, start, initial, final, damping, natural=2 * math.pi * 1e6):
    elapsed = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * elapsed) * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


def peak_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def write_waves(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.12e", header=" ".join(names), comments="")
    return path


def run(arguments, capsys):
    """Exit code of main() and the figures it printed, in order."""
    code = measure.main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    return code, [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines]


# CUTOFF

def test_cutoff_of_a_known_pole():
    tones = np.array([0.5, *range(1, 16)]) * 1e6
    assert measure.cutoff(tones, first_order(tones, 10e6)) == pytest.approx(exact_corner(10e6, 0.5e6), rel=2e-3)


def test_cutoff_tells_apart_twice_the_pole():
    tones = np.array([0.5, *range(1, 31)]) * 1e6
    assert measure.cutoff(tones, first_order(tones, 20e6)) == pytest.approx(exact_corner(20e6, 0.5e6), rel=2e-3)


def test_cutoff_ignores_the_order_of_the_tones():
    tones = np.array([0.5, 9, 10, 11, 12]) * 1e6
    gains = first_order(tones, 10e6)
    assert measure.cutoff(tones[::-1], gains[::-1]) == pytest.approx(measure.cutoff(tones, gains))


def test_cutoff_takes_the_first_crossing():
    tones = np.array([1, 2, 3, 4]) * 1e6
    gains = np.array([1.0, 0.5, 0.9, 0.4])
    assert measure.cutoff(tones, gains) < 2e6


def test_cutoff_is_taken_against_the_lowest_tone_not_the_peak():
    tones = np.array([0.5, 5, 10, 15]) * 1e6
    gains = np.array([1.0, 1.2, 0.8, 0.5])
    relative = 20 * np.log10(gains)
    expected = 10e6 + 5e6 * (-3 - relative[2]) / (relative[3] - relative[2])
    assert measure.cutoff(tones, gains) == pytest.approx(expected, rel=1e-9)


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


def test_strongest_tone():
    time = np.linspace(0, 2e-6, 8001)
    values = 0.02 * np.sin(2 * math.pi * 3e6 * time) + 0.1 * np.sin(2 * math.pi * 1e6 * time) + 0.5
    assert measure.strongest_tone(time, values, 0, 2e-6) == pytest.approx(1e6)


# LOOP FIGURES

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    values = 1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    assert measure.settle_time(time, values, 1e-6, 10e-6, PERIOD) == pytest.approx(tau * math.log(1 / 5e-3), abs=0.03e-6)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 4e-6, 40001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.1 * time / 4e-6, 0, 4e-6, PERIOD)


def test_settle_time_fails_when_never_started():
    time = np.linspace(0, 4e-6, 40001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.3 + 4e-3 * time / 4e-6, 0, 4e-6, PERIOD)


@pytest.mark.parametrize("initial, final", [(0.9, 1.0), (1.0, 0.9)])
def test_overshoot_in_either_direction(initial, final):
    time = np.linspace(0, 12e-6, 240001)
    values = second_order_step(time, 2e-6, initial, final, 0.5)
    assert measure.overshoot_pct(time, values, 2e-6, 12e-6, (PERIOD, PERIOD)) == pytest.approx(peak_overshoot(0.5), abs=0.5)


def test_overshoot_of_a_damped_step_is_small():
    time = np.linspace(0, 12e-6, 240001)
    values = second_order_step(time, 2e-6, 0.9, 1.0, 0.95)
    assert measure.overshoot_pct(time, values, 2e-6, 12e-6, (PERIOD, PERIOD)) < 0.5


def test_raw_overshoot_sees_ringing_that_clock_means_hide():
    time = np.linspace(0, 3e-6, 300001)
    values = second_order_step(time, 2e-6, 1.0, 1.02, 0.3, natural=2 * math.pi * 100e6)
    assert measure.overshoot_pct(time, values, 2e-6, 3e-6) == pytest.approx(peak_overshoot(0.3), abs=1)
    assert measure.overshoot_pct(time, values, 2e-6, 3e-6, (PERIOD, PERIOD)) < peak_overshoot(0.3) / 2


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_drift_ignores_tones_and_ripple(slope):
    time = np.linspace(0, 3e-6, 300001)
    tones = 2e-3 * np.sin(2 * math.pi * 1e6 * time) + 1e-3 * np.sin(2 * math.pi * 7e6 * time) + 1e-3 * np.sin(2 * math.pi * 50e6 * time)
    assert measure.drift(time, 1.0 + tones, 3e-6, PERIOD) < 1e-5
    assert measure.drift(time, 1.0 + tones + slope * time / 1e-6, 3e-6, PERIOD) == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("phase", [0, 1, 2])
def test_drift_takes_out_a_tone_that_does_not_fit_the_span(phase):
    time = np.arange(0, 3e-6, STEP)
    tones = 50e-6 * np.sin(2 * math.pi * 0.5e6 * time + phase) + 1e-3 * np.sin(2 * math.pi * 7e6 * time)
    values = 1.0 + tones + 0.1e-3 * time / 1e-6
    assert measure.drift(time, values, 2.5e-6, PERIOD, tones=[0.5e6, 7e6]) == pytest.approx(0.1e-3, rel=0.01)


def test_period_means_remove_clock_ripple():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.5 + 0.01 * np.sin(2 * math.pi * 50e6 * time)
    _, means = measure.period_means(time, values, 0, 1e-6, PERIOD)
    assert np.max(np.abs(means - 0.5)) < 1e-6


@pytest.mark.parametrize("error", [-1e-7, 1e-7])
def test_period_means_keep_every_period_of_a_measured_clock(error):
    time = np.linspace(0, 2e-6, 200001)
    centres, _ = measure.period_means(time, 0 * time, 0, 2e-6, PERIOD * (1 + error))
    assert len(centres) == 100
    assert len(measure.period_means(time, 0 * time, 0, 1.99e-6, PERIOD)[0]) == 99


# EDGES

def pulse(time, delay, period, width, edge=0.2e-9):
    """A pulse source as ngspice draws it, from 0 to 1."""
    phase = np.where(time >= delay, (time - delay) % period, -1.0)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - edge - width) / edge, 0, 1)
    return np.where(phase < 0, 0.0, rising - falling)


def test_edge_time_of_a_ramp_and_of_a_fall():
    time = np.arange(0, 2e-6, 1e-9)
    ramp = np.clip((time - 0.2e-6) / 0.5e-6, 0, 1) * 1.8
    assert measure.edge_time(time, ramp) == pytest.approx(0.205e-6, abs=1e-9)
    assert measure.edge_time(time, 1.8 - ramp) == pytest.approx(0.205e-6, abs=1e-9)


def test_clock_step_found_at_its_edge():
    time = np.arange(0, 4e-6, STEP)
    clock = np.where(time < 2e-6, pulse(time, 0.5e-9, 20e-9, 8.8e-9), pulse(time, 2e-6 + 0.5e-9, 19e-9, 8.3e-9))
    step, before, after = measure.clock_step(time, 1.8 * clock)
    assert step == pytest.approx(2e-6 + 0.5e-9, abs=0.5e-9)
    assert before == pytest.approx(20e-9, rel=1e-3)
    assert after == pytest.approx(19e-9, rel=1e-3)


def test_steady_clock_has_no_step():
    time = np.arange(0, 2e-6, STEP)
    step, before, after = measure.clock_step(time, 1.8 * pulse(time, 0.5e-9, 20e-9, 8.8e-9))
    assert step is None
    assert before == after == pytest.approx(20e-9, rel=1e-3)


# STARTUP WAVEFORMS
# the startup deck's two runs: enable at 1 us then a clock step at 8 us, or a supply ramp from 0.2 us to 0.7 us

FINAL_VTUNE = 0.9
TAU = 0.4e-6
SLOPE = 0.1e-3 / 1e-6
LOCK = 1.01
TURNON_SPAN = 1e-6
RAMP_STOP = 8e-6
STEP_TIME = 8e-6


class Startup:
    def __init__(self, ramp, step_size=10e-3, damping=0.6, lock=LOCK, clock_steps=True, moving=True, period=20e-9):
        self.ramp = ramp
        self.stop = RAMP_STOP if ramp else 13e-6
        self.time = time = np.arange(0, self.stop + STEP / 2, STEP)
        supply = 1.8 * np.clip((time - 0.2e-6) / 0.5e-6, 0, 1) if ramp else 0 * time + 1.8
        self.start = 0.205e-6 if ramp else 1e-6
        self.rise = 0.5e-6 if ramp else 1.1e-6
        self.turnon = 0.9e-6 if ramp else 1.5e-6
        self.lock = lock

        self.step = STEP_TIME + 0.5e-9 if clock_steps and not ramp else None
        if self.step:
            clock = np.where(time < STEP_TIME, pulse(time, 0.5e-9, period, 8.8e-9), pulse(time, STEP_TIME + 0.5e-9, 19e-9, 8.3e-9))
            ripple = np.where(time < STEP_TIME, np.sin(2 * math.pi * time / period), np.sin(2 * math.pi * (time - STEP_TIME) / 19e-9))
        else:
            clock = pulse(time, 0.5e-9, period, 8.8e-9)
            ripple = np.sin(2 * math.pi * time / period)
        enable = supply if ramp else 1.8 * np.clip((time - 1e-6) / 0.2e-9, 0, 1)

        self.vtune = self.smooth_vtune(time) if moving else 0 * time
        vtune = self.vtune + 10e-3 * ripple
        if self.step:
            vtune = vtune + second_order_step(time, self.step, 0, step_size, damping)
        self.reference = self.smooth_reference(time)
        replica = self.smooth_replica(time) + 20e-3 * ripple
        current = np.where(time < STEP_TIME + 0.5e-9, -2.3e-3, -2.6e-3) * supply / 1.8 + 0.5e-3 * ripple
        self.columns = {"time": time, "v(enable)": enable, "v(phi1)": supply * clock, "v(xdut.vtune)": vtune,
                        "v(xdut.v0p)": 0.9 + replica / 2, "v(xdut.v0n)": 0.9 - replica / 2,
                        "v(xdut.v1)": 0.9 + self.reference / 2, "v(xdut.v2)": 0.9 - self.reference / 2,
                        "i(vsup)": current, "v(vcm)": 0 * time + 0.9}

    def smooth_vtune(self, time):
        """Settling, then a slow drift that ends at the clock step, so that the step's final value holds still."""
        elapsed = np.clip(time - self.rise, 0, None)
        return FINAL_VTUNE * (1 - np.exp(-elapsed / TAU)) + SLOPE * np.clip(time, None, STEP_TIME)

    def smooth_reference(self, time):
        return 0.12 * (1 - np.exp(-np.clip(time - self.start, 0, None) / 50e-9))

    def smooth_replica(self, time):
        """Turn-on as vtune rises, after a kick while the bias starts that must not end the time under turn-on."""
        kick = 0.05 * ((time > self.start + 0.1e-6) & (time < self.start + 0.2e-6))
        return self.lock * self.smooth_reference(time) * np.clip((time - self.turnon) / TURNON_SPAN, 0, 1) + kick

    @property
    def end(self):
        return self.step if self.step else self.stop

    def expected_settle(self):
        fine = np.linspace(self.start, self.end, 2000001)
        values = self.smooth_vtune(fine)
        final = np.mean(values[fine > self.end - 1e-6])
        return fine[np.nonzero(np.abs(values - final) > 5e-3)[0][-1]] - self.start

    def expected_below_turnon(self):
        fine = np.linspace(self.start, self.end, 2000001)
        return fine[np.nonzero(self.smooth_replica(fine) < 0.1 * 0.12)[0][-1]] - self.start

    def write(self, path):
        return write_waves(path, self.columns)


@pytest.fixture(scope="module")
def enable_run(tmp_path_factory):
    startup = Startup(ramp=False)
    return startup, startup.write(tmp_path_factory.mktemp("enable") / "enable.txt")


@pytest.fixture(scope="module")
def ramp_run(tmp_path_factory):
    startup = Startup(ramp=True)
    return startup, startup.write(tmp_path_factory.mktemp("ramp") / "ramp.txt")


@pytest.mark.parametrize("which", ["enable_run", "ramp_run"])
def test_startup_from_a_file(request, capsys, which):
    startup, path = request.getfixturevalue(which)
    code, figures = run(["startup", path], capsys)
    assert code == 0
    assert [name for name, _ in figures] == ["settle_us", "lock_error_pct", "vtune_drift_mv", "below_turnon_us"]
    values = dict(figures)
    # both times end with a whole clock period, so they lie within half a period of the crossing
    assert values["settle_us"] == pytest.approx(startup.expected_settle() * 1e6, abs=0.0105)
    assert values["lock_error_pct"] == pytest.approx(100 * (LOCK - 1), abs=0.01)
    assert values["vtune_drift_mv"] == pytest.approx(SLOPE * 1e-6 * 1e3, rel=0.02)
    assert values["below_turnon_us"] == pytest.approx(startup.expected_below_turnon() * 1e6, abs=0.0105)


def test_startup_averages_over_the_clock_it_is_given(tmp_path, capsys):
    startup = Startup(ramp=True, period=25e-9)
    code, figures = run(["startup", startup.write(tmp_path / "ramp.txt")], capsys)
    assert code == 0
    assert dict(figures)["settle_us"] == pytest.approx(startup.expected_settle() * 1e6, abs=0.0130)
    assert dict(figures)["vtune_drift_mv"] == pytest.approx(SLOPE * 1e-6 * 1e3, rel=0.02)


def test_startup_keeps_the_lock_error_a_magnitude(tmp_path, capsys):
    path = Startup(ramp=True, lock=0.97).write(tmp_path / "ramp.txt")
    code, figures = run(["startup", path], capsys)
    assert code == 0
    assert dict(figures)["lock_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_startup_fails_for_a_loop_that_never_starts(tmp_path, capsys):
    path = Startup(ramp=True, moving=False).write(tmp_path / "ramp.txt")
    assert run(["startup", path], capsys)[0] == 1


def test_startup_fails_for_a_replica_that_never_turns_on(tmp_path, capsys):
    path = Startup(ramp=True, lock=0.05).write(tmp_path / "ramp.txt")
    assert run(["startup", path], capsys)[0] == 1


def test_startup_fails_without_the_clock(tmp_path, capsys):
    columns = Startup(ramp=True).columns
    del columns["v(phi1)"]
    assert run(["startup", write_waves(tmp_path / "ramp.txt", columns)], capsys)[0] == 1


def test_supply_current_before_the_clock_step(enable_run, capsys):
    _, path = enable_run
    assert run(["supply", path], capsys) == (0, [("idd_ma", pytest.approx(2.3, abs=1e-3))])


@pytest.mark.parametrize("first, second", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_common_mode_takes_the_worst_node(tmp_path, capsys, first, second):
    startup = Startup(ramp=False)
    time = startup.time
    after = np.where(time < STEP_TIME + 0.5e-9, 0, 5e-3)
    columns = dict(startup.columns)
    columns.update({"v(ap)": 1.0 + first + after, "v(an)": 0.8 + first + after,
                    "v(bp)": 0 * time + 0.95 + second, "v(bn)": 0 * time + 0.85 + second})
    # the replica's inputs sit 2 mV above vcm
    columns["v(xdut.v1)"] = columns["v(xdut.v1)"] + 2e-3
    columns["v(xdut.v2)"] = columns["v(xdut.v2)"] + 2e-3
    path = write_waves(tmp_path / "enable.txt", columns)
    assert run(["common_mode", path, "--nodes", "a", "b"], capsys) == (0, [("node_cm_error_mv", pytest.approx(3.0, abs=0.01)),
                                                                        ("replica_cm_error_mv", pytest.approx(5.0, abs=0.01))])


def test_common_mode_fails_without_nodes(enable_run, capsys):
    _, path = enable_run
    assert run(["common_mode", path], capsys)[0] == 1


@pytest.mark.parametrize("size", [10e-3, -10e-3])
def test_clock_step_overshoot_over_the_new_period(tmp_path, capsys, size):
    path = Startup(ramp=False, step_size=size).write(tmp_path / "enable.txt")
    assert run(["clock_step", path], capsys) == (0, [("step_overshoot_pct", pytest.approx(peak_overshoot(0.6), abs=0.3))])


def test_clock_step_fails_for_a_steady_clock(ramp_run, capsys):
    _, path = ramp_run
    assert run(["clock_step", path], capsys)[0] == 1


# MULTITONE WAVEFORMS

TONES = [0.5e6, 5e6, 7e6, 8e6, 9e6, 10e6, 11e6, 12e6, 14e6]
DC_GAIN = 0.9


def write_multitone(folder, lock=1.03, tail=0.3e-6, stimulus=None, clock=True):
    """A first-order 10 MHz response with a DC gain of 0.9, and a window that ends before the run does."""
    stop, span = 2.5e-6, 2e-6
    time = np.arange(0, stop + tail + STEP / 2, STEP)
    phi1 = 1.8 * pulse(time, 0.5e-9, PERIOD, 8.8e-9)
    source = sum(0.05 * np.sin(2 * math.pi * tone * time + index) for index, tone in enumerate(TONES))
    gains = DC_GAIN * first_order(TONES, 10e6)
    output = sum(0.05 * gain * np.sin(2 * math.pi * tone * time + index) for index, (tone, gain) in enumerate(zip(TONES, gains)))
    output = np.where(time <= stop, output, 0)
    ripple = np.sin(2 * math.pi * 50e6 * time)
    replica = lock * 0.12 + 20e-3 * ripple
    tones = 20e-6 * np.sin(2 * math.pi * 0.5e6 * time + 0.5) + 1e-3 * np.sin(2 * math.pi * 7e6 * time)
    vtune = 0.9 + SLOPE * time + 10e-3 * ripple + tones
    columns = {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
               "v(inp)": 0.9 + source / 2, "v(inn)": 0.9 - source / 2, "v(xdut.vtune)": vtune,
               "v(xdut.v0p)": 0.9 + replica / 2, "v(xdut.v0n)": 0.9 - replica / 2,
               "v(xdut.v1)": 0 * time + 0.96, "v(xdut.v2)": 0 * time + 0.84}
    if clock == "steps":
        columns["v(phi1)"] = np.where(time < 1.5e-6, phi1, 1.8 * pulse(time, 1.5e-6 + 0.5e-9, 19e-9, 8.3e-9))
    elif clock:
        columns["v(phi1)"] = phi1
    write_waves(folder / "waves.txt", columns)
    if stimulus is None:
        stimulus = f"tones {' '.join(f'{tone:g}' for tone in TONES)}\nspan {span:g}\nstop {stop:g}\n"
    (folder / "stimulus.txt").write_text(stimulus)
    return folder / "waves.txt", folder / "stimulus.txt"


@pytest.mark.parametrize("lock", [1.03, 0.97])
def test_multitone_from_a_file(tmp_path, capsys, lock):
    waves, stimulus = write_multitone(tmp_path, lock=lock)
    code, figures = run(["multitone", waves, "--stimulus", stimulus], capsys)
    assert code == 0
    assert [name for name, _ in figures] == ["fc_mhz", "passband_gain_db", "lock_error_pct", "vtune_drift_mv"]
    values = dict(figures)
    assert values["fc_mhz"] == pytest.approx(exact_corner(10e6, 0.5e6) / 1e6, rel=2e-3)
    assert values["passband_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN * first_order(0.5e6, 10e6)), abs=1e-3)
    assert values["lock_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["vtune_drift_mv"] == pytest.approx(SLOPE * 1e-6 * 1e3, rel=0.02)


@pytest.mark.parametrize("stimulus", ["", "tones 0.5e6 5e6\nspan 2e-6\n", "tones 0.5e6 5e6\nstop 2.5e-6\n", "tones 0.5e6 5e6\nspan 2e-6 1e-6\nstop 2.5e-6\n",
                                      "tones 0.5e6 five\nspan 2e-6\nstop 2.5e-6\n", "tones 0.5e6 5e6\nspan 2e-6\nstop 4e-6\n",
                                      "tones 0.75e6 5e6\nspan 2e-6\nstop 2.5e-6\n"])
def test_multitone_refuses_a_bad_stimulus(tmp_path, capsys, stimulus):
    waves, path = write_multitone(tmp_path, stimulus=stimulus)
    assert run(["multitone", waves, "--stimulus", path], capsys)[0] == 1


def test_multitone_fails_without_a_stimulus(tmp_path, capsys):
    waves, _ = write_multitone(tmp_path)
    assert run(["multitone", waves], capsys)[0] == 1
    assert run(["multitone", waves, "--stimulus", tmp_path / "absent.txt"], capsys)[0] == 1


@pytest.mark.parametrize("clock", [False, "steps"])
def test_multitone_needs_a_steady_clock(tmp_path, capsys, clock):
    waves, stimulus = write_multitone(tmp_path, clock=clock)
    assert run(["multitone", waves, "--stimulus", stimulus], capsys)[0] == 1


def test_clock_period_of_a_slower_clock():
    time = np.arange(0, 2e-6, STEP)
    waves = {"v(phi1)": 1.8 * pulse(time, 0.5e-9, 25e-9, 11e-9)}
    assert measure.clock_period(time, waves) == 25e-9


# THD WAVEFORMS

THD_STIMULUS = "tones 1e6\nspan 2e-6\nstop 3e-6\n"


def write_thd(folder, second=1e-3, third=1e-2, stimulus=THD_STIMULUS):
    """Harmonics of the differential output, and a large second harmonic in the common mode that must cancel.

    The first microsecond before the window, and the 0.3 us after it, have ten times the third harmonic.
    The first half of the window has nine times the second, which then averages to five times.
    """
    time = np.arange(0, 3.3e-6 + STEP / 2, STEP)
    omega = 2 * math.pi * 1e6
    source = 0.3 * np.sin(omega * time)
    second = np.where(time < 2e-6, 9 * second, second)
    third = np.where((time < 1e-6) | (time > 3e-6), 10 * third, third)
    output = 0.3 * (np.sin(omega * time) + second * np.sin(2 * omega * time + 0.3) + third * np.sin(3 * omega * time + 1))
    common = 0.9 + 0.03 * np.sin(2 * omega * time)
    vtune = 0.9 + SLOPE * time + 10e-3 * np.sin(2 * math.pi * 50e6 * time)
    write_waves(folder / "waves.txt", {"time": time, "v(outp)": common + output / 2, "v(outn)": common - output / 2,
                                       "v(inp)": 0.9 + source / 2, "v(inn)": 0.9 - source / 2, "v(xdut.vtune)": vtune,
                                       "v(phi1)": 1.8 * pulse(time, 0.5e-9, PERIOD, 8.8e-9)})
    (folder / "stimulus.txt").write_text(stimulus)
    return folder / "waves.txt", folder / "stimulus.txt"


def test_thd_from_a_file(tmp_path, capsys):
    waves, stimulus = write_thd(tmp_path)
    code, figures = run(["thd", waves, "--stimulus", stimulus], capsys)
    assert code == 0
    assert [name for name, _ in figures] == ["thd_dbc", "vtune_drift_mv"]
    assert figures[0][1] == pytest.approx(20 * math.log10(math.hypot(5e-3, 1e-2)), abs=0.05)
    assert figures[1][1] == pytest.approx(SLOPE * 1e-6 * 1e3, rel=0.02)


def test_thd_fails_without_a_stimulus(tmp_path, capsys):
    waves, _ = write_thd(tmp_path)
    assert run(["thd", waves], capsys)[0] == 1
    assert run(["thd", waves, "--stimulus", tmp_path / "absent.txt"], capsys)[0] == 1


@pytest.mark.parametrize("stimulus", ["tones 2e6\nspan 2e-6\nstop 3e-6\n", "tones 1e6 2e6\nspan 2e-6\nstop 3e-6\n",
                                      "tones 1e6\nstop 3e-6\n", "tones 1e6\nspan 2e-6\nstop 4e-6\n",
                                      "tones 1e6\nspan two\nstop 3e-6\n"])
def test_thd_refuses_a_bad_stimulus(tmp_path, capsys, stimulus):
    waves, path = write_thd(tmp_path, stimulus=stimulus)
    assert run(["thd", waves, "--stimulus", path], capsys)[0] == 1


# CMFB WAVEFORMS

def write_cmfb(path, first, second, period=PERIOD):
    time = np.arange(0, 8e-6 + STEP / 2, STEP)
    step = 0.02 * np.clip((time - 6e-6) / 1e-9, 0, 1)
    light = second_order_step(time, 6e-6, 1.0, 1.02, first, natural=2 * math.pi * 50e6)
    heavy = second_order_step(time, 6e-6, 1.0, 1.02, second, natural=2 * math.pi * 20e6)
    replica = second_order_step(time, 6e-6, 1.0, 1.02, 0.7) + 3e-3 * np.sin(2 * math.pi * time / period)
    return write_waves(path, {"time": time, "v(step)": step, "v(ap)": light + 0.1, "v(an)": light - 0.1,
                              "v(bp)": heavy + 0.1, "v(bn)": heavy - 0.1, "v(v0p)": replica + 0.1, "v(v0n)": replica - 0.1,
                              "v(phi1)": 1.8 * pulse(time, 0.5e-9, period, period / 2 - 1.2e-9)})


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_cmfb_prints_each_node_in_order_then_the_replica(tmp_path, capsys, first, second):
    path = write_cmfb(tmp_path / "waves.txt", first, second)
    assert run(["cmfb", path, "--nodes", "a", "b"], capsys) == (0, [
        ("overshoot_pct", pytest.approx(peak_overshoot(first), abs=0.5)),
        ("overshoot_pct", pytest.approx(peak_overshoot(second), abs=0.5)),
        ("overshoot_pct", pytest.approx(peak_overshoot(0.7), abs=0.5))])


def test_cmfb_averages_the_replica_over_the_clock_it_is_given(tmp_path, capsys):
    path = write_cmfb(tmp_path / "waves.txt", 0.5, 0.3, period=25e-9)
    code, figures = run(["cmfb", path, "--nodes", "a"], capsys)
    assert code == 0
    assert figures[-1] == ("overshoot_pct", pytest.approx(peak_overshoot(0.7), abs=0.5))


def test_cmfb_fails_without_nodes(tmp_path, capsys):
    assert run(["cmfb", write_cmfb(tmp_path / "waves.txt", 0.5, 0.3)], capsys)[0] == 1


def test_cmfb_fails_without_the_clock(tmp_path, capsys):
    path = write_cmfb(tmp_path / "waves.txt", 0.5, 0.3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert run(["cmfb", path, "--nodes", "a"], capsys)[0] == 1


# BAD INPUTS

def test_missing_file_fails(tmp_path, capsys):
    _, stimulus = write_thd(tmp_path)
    assert run(["thd", tmp_path / "absent.txt", "--stimulus", stimulus], capsys)[0] == 1


def test_garbled_file_fails(tmp_path, capsys):
    _, stimulus = write_thd(tmp_path)
    path = tmp_path / "garbled.txt"
    path.write_text("time v(outp) v(outn)\n0 1 1\n1e-9 1 oops\n")
    assert run(["thd", path, "--stimulus", stimulus], capsys)[0] == 1


def test_missing_vector_fails(tmp_path, capsys):
    _, stimulus = write_thd(tmp_path)
    time = np.linspace(0, 3e-6, 3001)
    path = write_waves(tmp_path / "short.txt", {"time": time, "v(outp)": np.sin(2 * math.pi * 1e6 * time)})
    assert run(["thd", path, "--stimulus", stimulus], capsys)[0] == 1


def test_window_outside_the_run_fails(tmp_path, capsys):
    waves, stimulus = write_thd(tmp_path, stimulus="tones 1e6\nspan 4e-6\nstop 3e-6\n")
    assert run(["thd", waves, "--stimulus", stimulus], capsys)[0] == 1
