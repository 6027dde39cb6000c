# ------------------------------------------------------------------------------
# test_response.py  passband edge, ripple and attenuation tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from nunrc.response import ResponseError, gain_at, measure, passband_edge, peak_edge

FREQUENCY = np.geomspace(1e3, 10e6, 2001)


def chebyshev_db(edge_hz=1e6, frequency=FREQUENCY):
    b, a = signal.cheby1(3, 0.5, 2 * np.pi * edge_hz, analog=True)
    _, h = signal.freqs(b, a, 2 * np.pi * frequency)
    return 20 * np.log10(np.abs(h))


def chebyshev_atten_db(ratio):
    # |H|^2 = 1 / (1 + eps^2 T3(w)^2) with eps^2 = 10^(0.5/10) - 1
    t3 = 4 * ratio ** 3 - 3 * ratio
    return 10 * np.log10(1 + (10 ** 0.05 - 1) * t3 ** 2)


def test_ideal_chebyshev():
    result = measure(FREQUENCY, chebyshev_db())
    assert result.edge_hz == pytest.approx(1e6, rel=1e-3)
    assert result.ripple_db == pytest.approx(0.5, abs=2e-3)
    assert result.dc_gain_db == pytest.approx(0.0, abs=1e-3)
    assert result.atten_4mhz_db == pytest.approx(chebyshev_atten_db(4.0), abs=0.01)


@pytest.mark.parametrize("edge_hz", [0.7e6, 1.35e6])
def test_edge_follows_filter(edge_hz):
    result = measure(FREQUENCY, chebyshev_db(edge_hz))
    assert result.edge_hz == pytest.approx(edge_hz, rel=1e-3)
    assert result.atten_4mhz_db == pytest.approx(chebyshev_atten_db(4e6 / edge_hz), abs=0.01)


def test_gain_offset_is_relative():
    result = measure(FREQUENCY, chebyshev_db() + 6.0)
    assert result.dc_gain_db == pytest.approx(6.0, abs=1e-3)
    assert result.edge_hz == pytest.approx(1e6, rel=1e-3)
    assert result.atten_4mhz_db == pytest.approx(chebyshev_atten_db(4.0), abs=0.01)
    assert result.atten_4mhz_db > 0


def test_in_band_dip_keeps_last_crossing():
    dip = -0.8 * np.exp(-(np.log10(FREQUENCY / 300e3) / 0.05) ** 2)
    gain = chebyshev_db() + dip
    result = measure(FREQUENCY, gain)
    assert result.edge_hz == pytest.approx(1e6, rel=1e-3)
    assert result.ripple_db == pytest.approx(-gain[FREQUENCY < 1e6].min(), abs=1e-3)
    assert result.ripple_db > 1.0


def test_peaking_counts_in_ripple():
    rolloff = -0.5 * (FREQUENCY / 1e6) ** 4
    bump = 0.3 * np.exp(-(np.log10(FREQUENCY / 200e3) / 0.1) ** 2)
    result = measure(FREQUENCY, rolloff + bump)
    assert result.edge_hz == pytest.approx(1e6, rel=1e-3)
    assert result.ripple_db == pytest.approx(0.8, abs=0.005)


def test_edge_interpolates_in_log_frequency():
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    gain = np.array([0.0, 0.0, -1.0, -30.0])
    assert passband_edge(frequency, gain) == pytest.approx(10 ** 6.5, rel=1e-9)
    assert gain_at(frequency, gain, 10 ** 7.5) == pytest.approx(-15.5)


def knotted_db(knots, frequency=FREQUENCY):
    # piecewise linear in log frequency, exact between the sweep's points
    decades, gains = zip(*knots)
    return np.interp(np.log10(frequency), decades, gains)


@pytest.mark.parametrize("knots", [
    [(3, 0.0), (4.5, 0.2), (5.5, 0.6), (5.8, 0.1), (6.0, 0.3), (7.0, -40.0)],
    [(3, 0.0), (4.5, 0.6), (5.5, 0.2), (5.8, 0.1), (6.0, 0.3), (7.0, -40.0)],
])
def test_peak_edge_below_dc_edge(knots):
    # the final fall of 40.3 dB a decade from 0.3 dB at 1 MHz meets -0.5 dB
    # (DC gain less 0.5) and 0.1 dB (peak of 0.6 less 0.5) at known points
    gain = knotted_db(knots)
    assert passband_edge(FREQUENCY, gain) == pytest.approx(10 ** (6 + 0.8 / 40.3), rel=1e-6)
    assert peak_edge(FREQUENCY, gain) == pytest.approx(10 ** (6 + 0.2 / 40.3), rel=1e-6)
    assert measure(FREQUENCY, gain).edge_hz == pytest.approx(10 ** (6 + 0.8 / 40.3), rel=1e-6)


def test_peak_edge_of_a_droop_is_the_dc_edge():
    gain = knotted_db([(3, 0.0), (5.0, -0.2), (6.0, -0.3), (7.0, -40.0)])
    assert peak_edge(FREQUENCY, gain) == pytest.approx(passband_edge(FREQUENCY, gain), rel=1e-12)


def test_never_crosses():
    with pytest.raises(ResponseError, match="never falls"):
        measure(FREQUENCY, np.zeros_like(FREQUENCY) - 0.2)


def test_sweep_short_of_stopband():
    frequency = np.geomspace(1e3, 3e6, 500)
    with pytest.raises(ResponseError, match="does not reach"):
        measure(frequency, chebyshev_db(frequency=frequency))


def test_garbled_sweep():
    gain = chebyshev_db()
    gain[100] = np.nan
    with pytest.raises(ResponseError, match="NaN"):
        measure(FREQUENCY, gain)
    with pytest.raises(ResponseError, match="increasing"):
        measure(FREQUENCY[::-1], chebyshev_db())
    with pytest.raises(ResponseError, match="length"):
        measure(FREQUENCY, gain[:-1])
