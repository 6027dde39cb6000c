# ------------------------------------------------------------------------------
# settling.py  settle time after a power-down release
# ------------------------------------------------------------------------------
import numpy as np

FINAL_WINDOW = 0.5e-6
TAIL_FRACTION = 0.1


class SettlingError(ValueError):
    pass


def check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 4:
        raise SettlingError("time must be a 1-D array of at least 4 points")
    if any(array.shape != time.shape for array in arrays):
        raise SettlingError("signals and time differ in length")
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise SettlingError("record holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise SettlingError("time runs backwards")
    return [time] + arrays


def window_mean(time, signal, start):
    """Time-weighted mean of signal from start to the end of the record."""
    time, signal = check_record(time, signal)
    if not time[0] <= start < time[-1]:
        raise SettlingError(f"window start {start:.4g} s is outside the record")
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def centred_mean(time, signal, width):
    """Time-weighted mean of signal over a window of width centred on each sample.

    The window is clipped at both ends of the record.
    """
    time, signal = check_record(time, signal)
    if width <= 0:
        raise SettlingError("averaging width must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    low = np.clip(time - width / 2, time[0], time[-1])
    high = np.clip(time + width / 2, time[0], time[-1])
    span = high - low
    return (np.interp(high, time, area) - np.interp(low, time, area)) / span


def release_time(time, pd):
    """Last falling crossing of PD through half its high level, interpolated."""
    time, pd = check_record(time, pd)
    high = pd.max()
    if high <= 0:
        raise SettlingError("PD is never high")
    level = 0.5 * high

    falling = np.nonzero((pd[:-1] >= level) & (pd[1:] < level))[0]
    if falling.size == 0:
        raise SettlingError("PD never falls")
    i = falling[-1]
    fraction = (pd[i] - level) / (pd[i] - pd[i + 1])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def settle_time(time, pd, signal, tolerance, relative=False,
                final_window=FINAL_WINDOW, tail_fraction=TAIL_FRACTION):
    """Time from the PD release until signal stays within tolerance of its final value.

    The final value is the time-weighted mean over the last final_window
    seconds. The tolerance is absolute, or a fraction of the final value when
    relative is set. Raises SettlingError when PD never falls, when the final
    window starts before the release, or when the signal is still outside
    tolerance within the last tail_fraction of the record.
    """
    time, pd, signal = check_record(time, pd, signal)
    event = release_time(time, pd)
    start = time[-1] - final_window
    if start <= event:
        raise SettlingError("record ends less than the final window after the release")
    final = window_mean(time, signal, start)
    band = tolerance * abs(final) if relative else tolerance

    # last sample outside the band after the release
    after = time >= event
    outside = after & (np.abs(signal - final) > band)
    if not outside.any():
        return 0.0
    i = np.nonzero(outside)[0][-1]
    if i == time.size - 1:
        raise SettlingError("signal is outside tolerance at the end of the record")

    # crossing back into the band between samples i and i + 1
    error = np.abs(signal[i:i + 2] - final)
    fraction = (error[0] - band) / (error[0] - error[1])
    moment = time[i] + fraction * (time[i + 1] - time[i])
    if moment > time[-1] - tail_fraction * (time[-1] - time[0]):
        raise SettlingError(
            f"not settled: outside tolerance at {moment:.4g} s, within the last "
            f"{100 * tail_fraction:.0f} % of the record")
    return float(max(moment, event) - event)
