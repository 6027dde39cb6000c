# ------------------------------------------------------------------------------
# test_settling.py  settle time tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from nunrc import settling
from nunrc.settling import SettlingError, release_time, settle_time, window_mean

TIME = np.concatenate((np.linspace(0, 2e-6, 201)[:-1], np.geomspace(2e-6, 20e-6, 4000)))
RELEASE = 2e-6


def pd_wave(time=TIME, falls=(RELEASE,), high=1.8, edge=10e-9):
    # PD high before each fall, low after it, with a linear edge centred on the fall
    wave = np.zeros_like(time)
    rises = (0.0,) + tuple(fall + 0.5e-6 for fall in falls[:-1])
    for rise, fall in zip(rises, falls):
        wave = np.maximum(wave, high * np.clip((fall - time) / edge + 0.5, 0, 1) * (time >= rise))
    return wave


def decay(time, start, final, tau, event=RELEASE):
    return np.where(time < event, start, final + (start - final) * np.exp(-(time - event) / tau))


def test_release_time():
    assert release_time(TIME, pd_wave()) == pytest.approx(RELEASE, abs=1e-10)


def test_last_fall_is_used():
    pd = pd_wave(falls=(0.5e-6, RELEASE))
    assert release_time(TIME, pd) == pytest.approx(RELEASE, abs=1e-10)


def test_absolute_tolerance():
    signal = decay(TIME, 1.1, 0.9, 0.5e-6)
    expected = 0.5e-6 * np.log(0.2 / 0.02)
    assert settle_time(TIME, pd_wave(), signal, 0.02) == pytest.approx(expected, rel=0.01)


def test_relative_tolerance():
    signal = decay(TIME, 0.0, 0.4, 0.5e-6)
    expected = 0.5e-6 * np.log(100)
    assert settle_time(TIME, pd_wave(), signal, 0.01, relative=True) == pytest.approx(expected, rel=0.01)


def test_negative_final_value():
    signal = decay(TIME, 0.0, -0.4, 0.5e-6)
    expected = 0.5e-6 * np.log(100)
    assert settle_time(TIME, pd_wave(), signal, 0.01, relative=True) == pytest.approx(expected, rel=0.01)


def test_late_excursion_counts():
    signal = decay(TIME, 0.0, 0.4, 0.2e-6)
    signal[(TIME > 7e-6) & (TIME < 7.5e-6)] += 0.05
    settled = settle_time(TIME, pd_wave(), signal, 0.01, relative=True)
    assert 5.0e-6 < settled < 5.6e-6


def test_already_settled():
    signal = np.full_like(TIME, 0.4)
    assert settle_time(TIME, pd_wave(), signal, 0.01, relative=True) == 0.0


def test_final_value_is_time_weighted():
    time = np.array([0.0, 1.0, 1.9, 2.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(time, signal, 1.0) == pytest.approx(0.55)


def test_not_settled():
    signal = decay(TIME, 0.0, 0.4, 5e-6)
    with pytest.raises(SettlingError, match="not settled"):
        settle_time(TIME, pd_wave(), signal, 0.01, relative=True)


def test_no_release():
    signal = decay(TIME, 0.0, 0.4, 0.5e-6)
    with pytest.raises(SettlingError, match="never falls"):
        settle_time(TIME, np.full_like(TIME, 1.8), signal, 0.01)
    with pytest.raises(SettlingError, match="never high"):
        settle_time(TIME, np.zeros_like(TIME), signal, 0.01)


def test_garbled_record():
    signal = decay(TIME, 0.0, 0.4, 0.5e-6)
    signal[5] = np.inf
    with pytest.raises(SettlingError, match="NaN"):
        settle_time(TIME, pd_wave(), signal, 0.01)
    with pytest.raises(SettlingError, match="length"):
        settle_time(TIME, pd_wave(), signal[:-1], 0.01)


def test_centred_mean_of_a_ramp_and_a_pulse():
    time = np.linspace(0.0, 10.0, 10001)
    ramp = settling.centred_mean(time, 2.0 * time, 1.0)
    assert ramp[5000] == pytest.approx(10.0, abs=1e-9)
    assert ramp[0] == pytest.approx(0.5, abs=1e-3)
    pulse = np.where((time >= 4.0) & (time < 4.1), 1.0, 0.0)
    assert settling.centred_mean(time, pulse, 1.0)[4050] == pytest.approx(0.1, abs=2e-3)


def test_centred_mean_rejects_a_zero_width():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(settling.SettlingError):
        settling.centred_mean(time, time, 0.0)
