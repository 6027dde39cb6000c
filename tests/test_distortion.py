# ------------------------------------------------------------------------------
# test_distortion.py  THD and tone gain tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from nunrc.distortion import DistortionError, gain_db, thd_db

TONE = 200e3


def uneven_time(stop=30e-6, seed=1):
    # solver-like steps between 2 ns and 40 ns
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 40e-9, int(2 * stop / 2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, harmonics, amplitude=0.4, offset=0.9, phase=0.3):
    value = offset + amplitude * np.sin(2 * np.pi * TONE * time + phase)
    for order, level_db in harmonics.items():
        value += amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * TONE * time + order)
    return value


def test_third_harmonic():
    time = uneven_time()
    assert thd_db(time, tone(time, {3: -40.0})) == pytest.approx(-40.0, abs=0.1)


def test_harmonic_powers_add():
    time = uneven_time()
    signal = tone(time, {2: -46.0, 5: -46.0, 9: -46.0})
    assert thd_db(time, signal) == pytest.approx(-46.0 + 10 * np.log10(3), abs=0.1)


def test_tenth_harmonic_excluded():
    time = uneven_time()
    signal = tone(time, {3: -40.0, 10: -20.0})
    assert thd_db(time, signal) == pytest.approx(-40.0, abs=0.1)


def test_pure_tone_is_clean():
    time = uneven_time()
    assert thd_db(time, tone(time, {})) < -80


def test_only_last_periods_count():
    time = uneven_time()
    signal = tone(time, {3: -40.0})
    early = time < 4e-6
    signal[early] += 0.2 * np.sin(2 * np.pi * 2 * TONE * time[early])
    assert thd_db(time, signal) == pytest.approx(-40.0, abs=0.1)


def test_gain_both_directions():
    time = uneven_time()
    source = tone(time, {}, amplitude=0.4, offset=0.0)
    output = tone(time, {3: -40.0}, amplitude=0.2, offset=0.9, phase=-1.0)
    assert gain_db(time, output, source) == pytest.approx(-6.0206, abs=0.01)
    assert gain_db(time, source, output) == pytest.approx(6.0206, abs=0.01)


def test_repeated_time_points():
    time = uneven_time()
    time = np.sort(np.concatenate((time, time[::50])))
    assert thd_db(time, tone(time, {3: -40.0})) == pytest.approx(-40.0, abs=0.1)


def test_record_too_short():
    time = uneven_time(stop=20e-6)
    with pytest.raises(DistortionError, match="shorter than 5 periods"):
        thd_db(time, tone(time, {3: -40.0}), periods=5)
    time = uneven_time(stop=24e-6)
    assert thd_db(time, tone(time, {3: -40.0}), periods=4) == pytest.approx(-40.0, abs=0.1)


def test_garbled_record():
    time = uneven_time()
    signal = tone(time, {})
    signal[-10] = np.nan
    with pytest.raises(DistortionError, match="NaN"):
        thd_db(time, signal)
    with pytest.raises(DistortionError, match="backwards"):
        thd_db(time[::-1], tone(time, {}))
    with pytest.raises(DistortionError, match="one length"):
        thd_db(time, tone(time, {})[:-1])
    with pytest.raises(DistortionError, match="no fundamental"):
        gain_db(time, tone(time, {}), np.zeros_like(time))
