# ------------------------------------------------------------------------------
# response.py  passband edge, ripple and stopband figures
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from nunrc.waveform import checked_arrays

EDGE_DROP_DB = 0.5
STOPBAND_HZ = 4e6


class ResponseError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    dc_gain_db: float
    edge_hz: float
    ripple_db: float
    atten_4mhz_db: float


def check_sweep(frequency, gain_db):
    frequency, gain_db = checked_arrays(frequency, gain_db, 3, ResponseError, ("frequency", "gain"))
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError("frequency must be positive and strictly increasing")
    return frequency, gain_db


def passband_edge(frequency, gain_db, drop_db=EDGE_DROP_DB, reference_db=None):
    """Last downward crossing of the DC gain less drop_db, interpolated in log frequency.

    reference_db replaces the DC gain as the level that drop_db is taken from.
    """
    frequency, gain_db = check_sweep(frequency, gain_db)
    reference = gain_db[0] if reference_db is None else reference_db
    level = reference - drop_db

    # the last crossing wins, so an in-band dip below the level is passed over
    falling = np.nonzero((gain_db[:-1] >= level) & (gain_db[1:] < level))[0]
    if falling.size == 0:
        raise ResponseError(f"gain never falls below {level:.3f} dB")
    i = falling[-1]

    logs = np.log10(frequency[i:i + 2])
    fraction = (gain_db[i] - level) / (gain_db[i] - gain_db[i + 1])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def peak_edge(frequency, gain_db, drop_db=EDGE_DROP_DB):
    """Passband edge taken drop_db below the highest gain up to the DC-referred edge."""
    frequency, gain_db = check_sweep(frequency, gain_db)
    edge = passband_edge(frequency, gain_db, drop_db)
    peak = gain_db[frequency <= edge].max()
    return passband_edge(frequency, gain_db, drop_db, reference_db=peak)


def gain_at(frequency, gain_db, target_hz):
    frequency, gain_db = check_sweep(frequency, gain_db)
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise ResponseError(
            f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not reach {target_hz:.4g} Hz")
    return float(np.interp(np.log10(target_hz), np.log10(frequency), gain_db))


def measure(frequency, gain_db, drop_db=EDGE_DROP_DB, stopband_hz=STOPBAND_HZ):
    """DC gain, passband edge, ripple and stopband attenuation of one sweep.

    The DC gain is the gain at the lowest frequency. Ripple is the peak-to-peak
    gain from the lowest frequency up to the edge, the edge point included.
    Attenuation is the DC gain less the gain at stopband_hz, positive when the
    filter attenuates.
    """
    frequency, gain_db = check_sweep(frequency, gain_db)
    edge = passband_edge(frequency, gain_db, drop_db)
    atten = gain_db[0] - gain_at(frequency, gain_db, stopband_hz)

    band = gain_db[frequency < edge]
    edge_gain = gain_db[0] - drop_db
    ripple = max(band.max(), edge_gain) - min(band.min(), edge_gain)

    return Response(float(gain_db[0]), edge, float(ripple), float(atten))
