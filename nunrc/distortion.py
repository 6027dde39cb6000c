# ------------------------------------------------------------------------------
# distortion.py  THD and tone gain from a transient
# ------------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline

from nunrc.waveform import checked_arrays

TONE_HZ = 200e3
PERIODS = 5
SAMPLES_PER_PERIOD = 256
HARMONICS = tuple(range(2, 10))


class DistortionError(ValueError):
    pass


def check_record(time, signal):
    time, signal = checked_arrays(time, signal, 4, DistortionError, ("time", "signal"))
    if np.any(np.diff(time) < 0):
        raise DistortionError("time runs backwards")

    # ngspice repeats a time point at breakpoints, keep the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], signal[keep]


def resample(time, signal, frequency=TONE_HZ, periods=PERIODS,
             samples_per_period=SAMPLES_PER_PERIOD):
    """Uniform samples over the last whole periods of the record, end point excluded."""
    time, signal = check_record(time, signal)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise DistortionError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")

    # a spline follows the solver's uneven steps far better than linear interpolation
    count = periods * samples_per_period
    grid = start + np.arange(count) * (span / count)
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    spline = CubicSpline(time[first:], signal[first:])
    return grid, spline(grid)


def harmonic_phasors(time, signal, frequency=TONE_HZ, periods=PERIODS,
                     harmonics=(1,) + HARMONICS, samples_per_period=SAMPLES_PER_PERIOD):
    """Complex peak amplitude of each listed harmonic of frequency."""
    if max(harmonics) >= samples_per_period // 2:
        raise DistortionError("harmonic above the resampled Nyquist frequency")
    _, samples = resample(time, signal, frequency, periods, samples_per_period)
    spectrum = np.fft.rfft(samples) * (2.0 / samples.size)
    return np.array([spectrum[k * periods] for k in harmonics])


def thd_db(time, signal, frequency=TONE_HZ, periods=PERIODS, harmonics=HARMONICS):
    """Total harmonic distortion in dB over the given harmonics (2 to 9 by default)."""
    phasors = harmonic_phasors(time, signal, frequency, periods, (1,) + tuple(harmonics))
    fundamental = abs(phasors[0]) ** 2
    if fundamental == 0:
        raise DistortionError("no fundamental in the signal")
    distortion = np.sum(np.abs(phasors[1:]) ** 2)
    return float(10 * np.log10(max(distortion / fundamental, 1e-30)))


def gain_db(time, output, source, frequency=TONE_HZ, periods=PERIODS):
    """Fundamental gain from source to output in dB."""
    out = harmonic_phasors(time, output, frequency, periods, (1,))[0]
    ref = harmonic_phasors(time, source, frequency, periods, (1,))[0]
    if ref == 0:
        raise DistortionError("no fundamental in the source signal")
    if out == 0:
        raise DistortionError("no fundamental in the output signal")
    return float(20 * np.log10(abs(out) / abs(ref)))
