from pathlib import Path

import numpy as np
import pytest

from model.loop import CLOCK_HZ, Loop, simulate, spectrum_sndr_db
from model.measure import (MeasureError, assemble, interleave, read_waveforms, sample_decisions, sine_fit,
                           tone_gain_db)

CASES = Path(__file__).parent / "cases"
TONE = 151e6


def tone(amplitude, count=600, phase=0.3, seed=1):
    noise = np.random.default_rng(seed).normal(0, 0.01, count)
    return amplitude * np.cos(2 * np.pi * TONE * np.arange(count) / CLOCK_HZ + phase) + noise


def test_fit_known_amplitude():
    amplitude, phase = sine_fit(tone(0.37), TONE, CLOCK_HZ)
    assert abs(20 * np.log10(amplitude / 0.37)) < 0.05
    assert abs(phase - 0.3) < 0.01


def test_fit_sees_factor_of_two():
    small = tone_gain_db(tone(0.25), TONE, CLOCK_HZ, 0.5)
    large = tone_gain_db(tone(0.5), TONE, CLOCK_HZ, 0.5)
    assert abs(small - (-6.02)) < 0.05
    assert abs(large) < 0.05


def test_fit_sees_flipped_sign():
    _, phase = sine_fit(tone(0.4), TONE, CLOCK_HZ)
    _, flipped = sine_fit(-tone(0.4), TONE, CLOCK_HZ)
    assert abs(abs(np.angle(np.exp(1j * (flipped - phase)))) - np.pi) < 0.01


@pytest.fixture(scope="module")
def decisions():
    return simulate(Loop(), 0.5 * 1.2, TONE, 225)[75:]


def test_assemble_order(decisions):
    stream = assemble(decisions)
    assert np.array_equal(stream[:8], np.concatenate([decisions[0], decisions[1]]))
    gain = tone_gain_db(stream, TONE, CLOCK_HZ, 0.5)
    assert -2.5 < gain < -0.5


def test_swapped_paths_are_seen(decisions):
    right = tone_gain_db(assemble(decisions), TONE, CLOCK_HZ, 0.5)
    wrong = tone_gain_db(assemble(decisions[:, [0, 2, 1, 3]]), TONE, CLOCK_HZ, 0.5)
    assert right - wrong > 3


def test_one_flipped_path_is_seen(decisions):
    flipped = decisions * np.array([1, -1, 1, 1])
    right = tone_gain_db(assemble(decisions), TONE, CLOCK_HZ, 0.5)
    wrong = tone_gain_db(assemble(flipped), TONE, CLOCK_HZ, 0.5)
    assert right - wrong > 3


def test_assemble_rejects_bad_input():
    with pytest.raises(MeasureError):
        assemble(np.ones((10, 3)))
    with pytest.raises(MeasureError):
        assemble(np.full((10, 4), 0.5))
    with pytest.raises(MeasureError):
        assemble(np.ones((0, 4)))


def test_pure_tone_lands_in_its_bin():
    count = 4096
    frequency = 1031 / count * CLOCK_HZ
    x = np.cos(2 * np.pi * frequency * np.arange(count) / CLOCK_HZ)
    power = np.abs(np.fft.rfft(x * np.hanning(count))) ** 2
    assert int(np.argmax(power)) == 1031
    assert spectrum_sndr_db(x, frequency) > 90


def test_read_good_file():
    wave = read_waveforms(CASES / "good.dat", ["v(d1)", "v(d2)"])
    assert np.allclose(wave["v(d2)"], [1.2, 0.0, 1.2])


@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "missing_column.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_waveforms(CASES / name, ["v(d1)", "v(d2)"])


def clocked(period=1e-9, cycles=8, lag=0.0):
    t = np.arange(0, cycles * period, period / 20)
    clock = np.where((t % period) > period / 2, 1.2, 0.0)
    return t, clock


def test_sample_decisions():
    t, clock = clocked()
    data = np.where((t // 1e-9) % 2 == 0, 1.2, 0.0)
    times, bits = sample_decisions(t, data, clock, 0.6, 0.25e-9)
    assert np.array_equal(bits, [1, -1, 1, -1, 1, -1, 1, -1])
    assert abs(times[0] - (0.55e-9 - 0.25e-9)) < 1e-12


def test_sample_decisions_rejects_flat_clock():
    t, _ = clocked()
    with pytest.raises(MeasureError):
        sample_decisions(t, t * 0, t * 0, 0.6, 0)


def test_interleave_order_and_gaps():
    period = 1.0
    frames = 6
    paths = [(np.arange(frames) * 4 + i, np.full(frames, 1.0 if i % 2 else -1.0)) for i in range(4)]
    bits = interleave(paths, 0, 20, period)
    assert np.array_equal(bits[:4], [-1, 1, -1, 1])
    swapped = [paths[0], paths[2], paths[1], paths[3]]
    swapped = [(paths[i][0], b) for i, (_, b) in enumerate(swapped)]
    assert not np.array_equal(interleave(swapped, 0, 20, period)[:4], bits[:4])
    with pytest.raises(MeasureError):
        interleave([paths[0], paths[1], paths[2], (paths[3][0] + 0.5, paths[3][1])], 0, 20, period)
    with pytest.raises(MeasureError):
        interleave(paths, 0, 40, period)


def test_latest_change_finds_the_slowest_decision():
    from model.measure import latest_change

    t = np.arange(0, 40e-9, 10e-12)
    clock = ((t % 6.667e-9) < 1.667e-9) * 1.2
    delays = [0.5e-9, 1.9e-9, 0.7e-9, 1.1e-9, 0.6e-9]
    decision = np.zeros_like(t)
    level = 0.0
    for k, delay in enumerate(delays):
        level = 1.2 - level
        decision[t >= k * 6.667e-9 + delay] = level
    assert latest_change(t, decision, clock, 0.6, 0, 35e-9) == pytest.approx(1.9e-9, abs=20e-12)
    assert latest_change(t, decision, clock, 0.6, 10e-9, 35e-9) == pytest.approx(1.1e-9, abs=20e-12)


def test_latest_change_of_a_constant_decision_fails():
    from model.measure import latest_change

    t = np.arange(0, 40e-9, 10e-12)
    clock = ((t % 6.667e-9) < 1.667e-9) * 1.2
    with pytest.raises(MeasureError):
        latest_change(t, np.zeros_like(t), clock, 0.6, 0, 35e-9)
