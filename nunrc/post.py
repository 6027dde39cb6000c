# ------------------------------------------------------------------------------
# post.py  figures from an ngspice bench run
# ------------------------------------------------------------------------------
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from nunrc import decay, distortion, op_state, response, settling
from nunrc.waveform import read_wrdata

STOPBAND_HZ     = 4e6
THD_TONE_HZ     = 200e3
HOLD_WINDOW     = 1e-6             # cm_hold averaging window, s
SETTLE_WINDOW   = 2e-6             # cm_hold settle test span, s
SETTLE_SPAN     = 0.2e-6           # averaging at each end of that span, s
SETTLE_LIMIT    = 0.1e-3           # largest common-mode drift over the span, V
OUTPUT_CM       = ("ocm1", "ocm2", "ocm3")

# Slowest common-mode time constant (s) of the nominal cm_hold run and the
# criterion margin at each corner, which turn a sample's decay rate into a
# margin estimate. Both come from signoff sim runs of commit a78336f with
# the drawn core extracted (doc/notes_nunrc_ota.rst), and the row
# cm_decay_reference fails when the nominal run drifts from them.
CM_DECAY_REFERENCE = {
    "tt":   (0.4646e-6, 11.44),
    "slow": (0.7296e-6, 5.162),
}
WAKE_DIFF_TOL   = 0.01             # relative to the final differential output
WAKE_CM_TOL     = 20e-3            # V
BW_LEAD         = 0.5e-6           # s of record kept ahead of a BW change
BIAS_TOL        = 10e-3            # V, replica output
SUPPLY_TOL      = 0.05             # relative to the final supply current
SUPPLY_AVERAGE  = 50e-9            # s, supply current averaging window


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def post_ac(path):
    data = read_wrdata(path, ("frequency", "gdb"), min_rows=3)
    frequency, gain = data["frequency"], data["gdb"]
    result = response.measure(frequency, gain, stopband_hz=STOPBAND_HZ)
    return {
        "edge_mhz":      result.edge_hz / 1e6,
        "ripple_db":     result.ripple_db,
        "atten_4mhz_db": result.atten_4mhz_db,
        "atten_2mhz_db": result.dc_gain_db - response.gain_at(frequency, gain, 2e6),
        "dc_gain_db":    result.dc_gain_db,
        "edge_peak_mhz": response.peak_edge(frequency, gain) / 1e6,
        **op_state.read(path.with_name(op_state.FILE_NAME)),
    }


def post_thd(path):
    data = read_wrdata(path, ("time", "voutd", "vind"), min_rows=4)
    time = data["time"]
    return {
        "thd_db":  distortion.thd_db(time, data["voutd"], THD_TONE_HZ),
        "gain_db": distortion.gain_db(time, data["voutd"], data["vind"], THD_TONE_HZ),
        **op_state.read(path.with_name(op_state.FILE_NAME)),
    }


def post_cm_hold(path, corner=None):
    data = read_wrdata(path, ("time", "vpd", "vmark", "vdda", "ocm1", "ocm2", "ocm3"),
                       min_rows=4)
    time = data["time"]
    release = settling.release_time(time, data["vpd"])
    step = _step_time(time, data["vmark"])
    if step - SETTLE_WINDOW < release:
        raise PostError(f"{path}: the step comes less than "
                        f"{SETTLE_WINDOW * 1e6:g} us after the PD release")

    # settled before the step
    middle = settling.window_mean(time, data["vdda"], step - HOLD_WINDOW) / 2
    figures = {}
    rates = {}
    for stage, name in enumerate(OUTPUT_CM, start=1):
        signal = data[name]
        moved = _window(time, signal, step - SETTLE_SPAN, step) \
            - _window(time, signal, step - SETTLE_WINDOW, step - SETTLE_WINDOW + SETTLE_SPAN)
        if abs(moved) >= SETTLE_LIMIT:
            raise PostError(f"{path}: {name} moved {moved * 1e3:.3f} mV over the "
                            f"{SETTLE_WINDOW * 1e6:g} us before the step, so it has "
                            "not settled")
        figures[f"{name}_mv"] = 1e3 * (_window(time, signal, step - HOLD_WINDOW, step) - middle)
        try:
            rates[stage] = decay.fit_rate(time, signal, step)
        except decay.DecayError as error:
            raise PostError(f"{path}: {name}: {error}") from None
        figures[f"tau{stage}_us"] = 1e6 / rates[stage][0]

    # the output that shows the slow mode most sets the margin
    slowest, _ = max(rates.values(), key=lambda found: abs(found[1]))
    figures["tau_us"] = 1e6 / slowest
    figures["ocm_error_mv"] = max(abs(figures[f"{name}_mv"]) for name in OUTPUT_CM)
    reference = CM_DECAY_REFERENCE.get(corner)
    if reference is not None:
        reference_tau, reference_margin = reference
        figures["tau_reference_ratio"] = 1 / (slowest * reference_tau)
        figures["margin_estimate"] = decay.margin_estimate(slowest, reference_tau,
                                                           reference_margin)
    return figures


def _step_time(time, mark):
    rising = np.nonzero((mark[:-1] < 0.5) & (mark[1:] >= 0.5))[0]
    if rising.size != 1:
        raise PostError("the step marker must rise exactly once")
    i = rising[0]
    return float(time[i] + (0.5 - mark[i]) / (mark[i + 1] - mark[i]) * (time[i + 1] - time[i]))


def _window(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PostError(f"no samples between {start * 1e6:.3g} and {stop * 1e6:.3g} us")
    t = time[inside]
    return float(np.trapezoid(signal[inside], t) / (t[-1] - t[0]))


def post_wake(path):
    data = read_wrdata(path, ("time", "vpd", "voutd", "voutcm", "vrep", "idd"), min_rows=4)
    time, pd = data["time"], data["vpd"]
    differential = settling.settle_time(time, pd, data["voutd"], WAKE_DIFF_TOL, relative=True)
    common = settling.settle_time(time, pd, data["voutcm"], WAKE_CM_TOL)
    bias = settling.settle_time(time, pd, data["vrep"], BIAS_TOL)
    # Switch gate charge at the integrator release draws sub-nanosecond
    # spikes that are no part of the bias start, so the current is averaged.
    current = settling.centred_mean(time, np.abs(data["idd"]), SUPPLY_AVERAGE)
    supply = settling.settle_time(time, pd, current, SUPPLY_TOL, relative=True)
    return {
        "settle_us":       1e6 * max(differential, common),
        "bias_start_us":   1e6 * bias,
        "supply_start_us": 1e6 * supply,
    }


def _crossing(time, signal, rising):
    """The one crossing of signal through half its highest level, interpolated."""
    level = 0.5 * signal.max()
    if rising:
        found = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        found = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if found.size != 1:
        raise PostError(f"BW must {'rise' if rising else 'fall'} exactly once, "
                        f"found {found.size} crossings")
    i = found[0]
    return float(time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i]))


def _recovery(time, event, stop, marker, data):
    """Settle time of the output after event, judged on the record up to stop."""
    inside = (time >= event - BW_LEAD) & (time <= stop)
    t = time[inside]
    differential = settling.settle_time(t, marker[inside], data["voutd"][inside],
                                        WAKE_DIFF_TOL, relative=True)
    common = settling.settle_time(t, marker[inside], data["ocm3"][inside], WAKE_CM_TOL)
    return max(differential, common)


def post_bw_change(path):
    columns = ("time", "vbw", "vdda", "voutd", "ocm1", "ocm2", "ocm3")
    data = read_wrdata(path, columns, min_rows=4)
    time, bw = data["time"], data["vbw"]
    up = _crossing(time, bw, rising=True)
    down = _crossing(time, bw, rising=False)
    if down <= up:
        raise PostError("BW must rise before it falls")

    # settle_time takes its event from a falling edge, so BW is inverted for
    # the rise
    recovery_up = _recovery(time, up, down - BW_LEAD, bw.max() - bw, data)
    recovery_down = _recovery(time, down, time[-1], bw, data)

    after = time >= up
    rails = [np.minimum(data[name][after], data["vdda"][after] - data[name][after]).min()
             for name in ("ocm1", "ocm2", "ocm3")]
    return {
        "recovery_us":      1e6 * max(recovery_up, recovery_down),
        "recovery_up_us":   1e6 * recovery_up,
        "recovery_down_us": 1e6 * recovery_down,
        "rail_distance_v":  float(min(rails)),
    }


# op_state is a whole filter, op_state_aN one op-amp with the bias block, and
# op_state_bias the bias block with op-amps whose outputs the bench holds.
BENCHES = {
    "ac":            post_ac,
    "thd":           post_thd,
    "cm_hold":       post_cm_hold,
    "wake":          post_wake,
    "bw_change":     post_bw_change,
    "op_state":      partial(op_state.read, opamps=op_state.FILTER),
    "op_state_a1":   partial(op_state.read, opamps=(1,)),
    "op_state_a2":   partial(op_state.read, opamps=(2,)),
    "op_state_a3":   partial(op_state.read, opamps=(3,)),
    "op_state_bias": partial(op_state.read, opamps=()),
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def figures(bench, run_dir):
    if bench not in BENCHES:
        raise PostError(f"unknown bench {bench!r} (known: {', '.join(BENCHES)})")
    stem = "op_state" if bench.startswith("op_state") else bench
    path = Path(run_dir) / f"{stem}.txt"
    if bench == "cm_hold":
        values = post_cm_hold(path, os.environ.get("SIGNOFF_CORNER"))
    else:
        values = BENCHES[bench](path)
    for name, value in values.items():
        if not np.isfinite(value):
            raise PostError(f"{bench}.{name} is not finite")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nunrc.post BENCH", file=sys.stderr)
        return 2
    bench = argv[0]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        values = figures(bench, run_dir)
    except (OSError, ValueError, PostError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
