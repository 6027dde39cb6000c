# ------------------------------------------------------------------------------
# test_post.py  bench post-processing tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from nunrc import post
from nunrc.waveform import write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def run(bench, run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    code = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------
def ac_columns(edge_hz=1e6):
    frequency = np.geomspace(1e3, 100e6, 1001)
    b, a = signal.cheby1(3, 0.5, 2 * np.pi * edge_hz, analog=True)
    _, h = signal.freqs(b, a, 2 * np.pi * frequency)
    return {"frequency": frequency, "gdb": 20 * np.log10(np.abs(h))}


def thd_columns():
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-9, 30e-9, 3000))))
    time = time[time <= 30e-6]
    phase = 2 * np.pi * 200e3 * time
    vind = 0.4 * np.sin(phase)
    voutd = -0.36 * np.sin(phase - 0.4) + 0.0036 * np.sin(3 * phase)
    return {"time": time, "voutd": voutd, "vind": vind}


def cm_columns(offsets, tau=1.5e-6, step=16e-6):
    time = np.concatenate((np.linspace(0, step - 1e-9, 1601), np.linspace(step, step + 12e-6, 1201)))
    release = 2.1e-6
    after_release = np.clip(time - release, 0, None)
    after_step = np.clip(time - step, 0, None)
    columns = {
        "time":  time,
        "vpd":   np.where(time < 0.2e-6, 1.8, 0.0),
        "vmark": np.where(time < step, 0.0, 1.0),
        "vdda":  np.full_like(time, 1.8),
    }
    for n, offset in enumerate(offsets, start=1):
        # a start-up error that is gone before the step, then the probe response
        startup = np.where(time < release, 0.3, 0.3 * np.exp(-after_release / 0.3e-6))
        probe = -0.005 * n * (1 - np.exp(-after_step / tau))
        columns[f"ocm{n}"] = 0.9 + offset + startup + probe
    return columns


def write_state(folder, offsets=(0.004, -0.007, 0.011)):
    columns = {"point": [0.0], "supply": [1.8]}
    for number, offset in enumerate(offsets, start=1):
        columns[f"ocm{number}"] = [0.9 + offset]
    columns["rout"] = [0.9015]
    columns["tap"] = [0.9]
    write_wrdata(folder / "op_state.txt", columns)


def wake_columns(diff_tau, cm_tau, release=1e-6):
    # PD falls symmetrically about the release, so its half level is met at the release
    time = np.concatenate((np.linspace(0, release - 1e-9, 100), np.linspace(release + 1e-9, 15e-6, 3000)))
    after = np.clip(time - release, 0, None)
    vpd = np.where(time < release, 1.8, 0.0)
    return {
        "time": time,
        "vpd": vpd,
        "voutd": 0.4 * (1 - np.exp(-after / diff_tau)),
        "voutcm": 0.9 + 0.2 * np.exp(-after / cm_tau),
        "vrep": 0.9 - 0.5 * np.exp(-after / 0.2e-6),
        "idd": -(1.9e-3 - 1.5e-3 * np.exp(-after / 0.1e-6)),
    }


def bw_change_columns(up_tau=0.8e-6, down_tau=0.3e-6, cm_tau=0.5e-6, up=10e-6, down=20e-6, dip=0.0):
    time = np.union1d(np.linspace(0, 30e-6, 6001), [up - 0.5e-9, up + 0.5e-9, down - 0.5e-9, down + 0.5e-9])
    after_up = np.clip(time - up, 0, None)
    after_down = np.clip(time - down, 0, None)
    in_up = (time >= up) & (time < down)
    voutd = np.full_like(time, 0.4)
    voutd = np.where(in_up, 0.4 + 0.08 * np.exp(-after_up / up_tau), voutd)
    voutd = np.where(time >= down, 0.4 - 0.04 * np.exp(-after_down / down_tau), voutd)
    ocm = np.where(time >= up, 0.9 - (0.1 + dip) * np.exp(-after_up / cm_tau), 0.9)
    return {
        "time":  time,
        "vbw":   np.interp(time, [0, up - 0.5e-9, up + 0.5e-9, down - 0.5e-9, down + 0.5e-9, 30e-6],
                           [0, 0, 1.8, 1.8, 0, 0]),
        "vdda":  np.full_like(time, 1.8),
        "voutd": voutd,
        "ocm1":  np.full_like(time, 0.9),
        "ocm2":  np.full_like(time, 0.88),
        "ocm3":  ocm,
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_ac(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "ac.txt", ac_columns(0.97e6))
    write_state(tmp_path)
    code, figures, _ = run("ac", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert list(figures) == ["edge_mhz", "ripple_db", "atten_4mhz_db", "atten_2mhz_db", "dc_gain_db",
                             "edge_peak_mhz", "op_ocm1_mv", "op_ocm2_mv", "op_ocm3_mv", "op_replica_mv"]
    assert figures["edge_mhz"] == pytest.approx(0.97, rel=2e-3)
    assert figures["edge_peak_mhz"] == pytest.approx(0.97, rel=2e-3)
    assert figures["op_ocm3_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["op_replica_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["ripple_db"] == pytest.approx(0.5, abs=5e-3)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert 35 < figures["atten_4mhz_db"] < 40
    # 0.5 dB Chebyshev of order 3 at 2 / 0.97 of its edge
    assert figures["atten_2mhz_db"] == pytest.approx(20.1, abs=0.3)


def test_ac_peaking_moves_peak_edge(tmp_path, monkeypatch, capsys):
    columns = ac_columns()
    frequency = columns["frequency"]
    columns["gdb"] = columns["gdb"] + 0.3 * np.exp(-(np.log10(frequency / 50e3) / 0.1) ** 2)
    write_wrdata(tmp_path / "ac.txt", columns)
    write_state(tmp_path)
    code, figures, _ = run("ac", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["edge_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["edge_peak_mhz"] == pytest.approx(0.9575, rel=2e-3)


def test_thd(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "thd.txt", thd_columns())
    write_state(tmp_path)
    code, figures, _ = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["op_ocm2_mv"] == pytest.approx(-7.0, abs=1e-3)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


@pytest.mark.parametrize("offsets, worst", [
    ((0.030, -0.005, 0.010), 30.0),
    ((0.010, -0.005, -0.045), 45.0),
    ((-0.002, 0.060, 0.001), 60.0),
])
def test_cm_hold_picks_worst(tmp_path, monkeypatch, capsys, offsets, worst):
    write_wrdata(tmp_path / "cm_hold.txt", cm_columns(offsets))
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ocm_error_mv"] == pytest.approx(worst, abs=0.01)
    for n, offset in enumerate(offsets, start=1):
        assert figures[f"ocm{n}_mv"] == pytest.approx(1e3 * offset, abs=0.01)


def test_cm_hold_tracks_supply(tmp_path, monkeypatch, capsys):
    columns = cm_columns((0.0, 0.0, 0.0))
    columns["vdda"] = np.full_like(columns["time"], 1.62)
    write_wrdata(tmp_path / "cm_hold.txt", columns)
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ocm_error_mv"] == pytest.approx(90.0, abs=0.01)


def test_cm_hold_signed_offsets_at_low_supply(tmp_path, monkeypatch, capsys):
    columns = cm_columns((0.0, 0.0, 0.0))
    columns["vdda"] = np.full_like(columns["time"], 1.62)
    for n, offset in enumerate((0.0415, -0.0230, 0.0075), start=1):
        columns[f"ocm{n}"] = columns[f"ocm{n}"] - 0.09 + offset
    write_wrdata(tmp_path / "cm_hold.txt", columns)
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ocm1_mv"] == pytest.approx(41.5, abs=0.05)
    assert figures["ocm2_mv"] == pytest.approx(-23.0, abs=0.05)
    assert figures["ocm3_mv"] == pytest.approx(7.5, abs=0.05)
    assert figures["ocm_error_mv"] == pytest.approx(41.5, abs=0.05)


@pytest.mark.parametrize("diff_tau, cm_tau", [(0.8e-6, 0.3e-6), (0.3e-6, 0.8e-6)])
def test_wake_takes_later_of_both(tmp_path, monkeypatch, capsys, diff_tau, cm_tau):
    write_wrdata(tmp_path / "wake.txt", wake_columns(diff_tau, cm_tau))
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = max(diff_tau * np.log(100), cm_tau * np.log(10))
    assert figures["settle_us"] == pytest.approx(1e6 * expected, rel=0.01)
    assert figures["bias_start_us"] == pytest.approx(0.2 * np.log(50), rel=0.01)
    assert figures["supply_start_us"] == pytest.approx(0.1 * np.log(1.5 / (0.05 * 1.9)), rel=0.01)


@pytest.mark.parametrize("up_tau, down_tau", [(0.8e-6, 0.3e-6), (0.3e-6, 0.8e-6)])
def test_bw_change_takes_later_of_both_edges(tmp_path, monkeypatch, capsys, up_tau, down_tau):
    write_wrdata(tmp_path / "bw_change.txt", bw_change_columns(up_tau, down_tau, cm_tau=0.2e-6))
    code, figures, _ = run("bw_change", tmp_path, monkeypatch, capsys)
    assert code == 0

    # 0.08 V and 0.04 V excursions against a 4 mV band
    assert figures["recovery_up_us"] == pytest.approx(1e6 * up_tau * np.log(20), rel=0.01)
    assert figures["recovery_down_us"] == pytest.approx(1e6 * down_tau * np.log(10), rel=0.01)
    assert figures["recovery_us"] == pytest.approx(max(figures["recovery_up_us"], figures["recovery_down_us"]))
    assert figures["rail_distance_v"] == pytest.approx(0.8, abs=1e-3)


def test_bw_change_common_mode_sets_recovery(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "bw_change.txt", bw_change_columns(0.2e-6, 0.2e-6, cm_tau=1e-6, dip=0.5))
    code, figures, _ = run("bw_change", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["recovery_up_us"] == pytest.approx(1e6 * 1e-6 * np.log(0.6 / 20e-3), rel=0.01)
    assert figures["rail_distance_v"] == pytest.approx(0.3, abs=1e-3)


def with_supply_event(columns, start, width, size):
    # insert samples so the event's edges are resolved on the record's grid
    edges = np.array([start - 1e-12, start, start + width, start + width + 1e-12])
    time = np.union1d(columns["time"], edges)
    result = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    inside = (time >= start) & (time <= start + width)
    result["idd"] = np.where(inside, result["idd"] * (1 + size), result["idd"])
    return result


def test_wake_supply_ignores_a_nanosecond_spike(tmp_path, monkeypatch, capsys):
    columns = with_supply_event(wake_columns(0.5e-6, 0.5e-6), 3e-6, 0.4e-9, 0.5)
    write_wrdata(tmp_path / "wake.txt", columns)
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["supply_start_us"] == pytest.approx(0.1 * np.log(1.5 / (0.05 * 1.9)), rel=0.01)


def test_wake_supply_sees_a_lasting_step(tmp_path, monkeypatch, capsys):
    columns = with_supply_event(wake_columns(0.5e-6, 0.5e-6), 3e-6, 300e-9, 0.1)
    write_wrdata(tmp_path / "wake.txt", columns)
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["supply_start_us"] == pytest.approx(2.3, abs=0.03)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path, monkeypatch, capsys):
    code, figures, error = run("ac", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "no such file" in error


@pytest.mark.parametrize("bench, columns", [("ac", ac_columns()), ("thd", thd_columns())])
def test_missing_state_file(tmp_path, monkeypatch, capsys, bench, columns):
    write_wrdata(tmp_path / f"{bench}.txt", columns)
    code, figures, error = run(bench, tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "op_state.txt: no such file" in error


def test_missing_column(tmp_path, monkeypatch, capsys):
    columns = wake_columns(0.3e-6, 0.3e-6)
    del columns["vrep"]
    write_wrdata(tmp_path / "wake.txt", columns)
    code, figures, error = run("wake", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "vrep" in error


def test_garbled_value(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "thd.txt", thd_columns())
    lines = (tmp_path / "thd.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "thd.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run("thd", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "not numeric" in error


def test_short_sweep(tmp_path, monkeypatch, capsys):
    columns = ac_columns()
    keep = columns["frequency"] < 3e6
    write_wrdata(tmp_path / "ac.txt", {name: value[keep] for name, value in columns.items()})
    write_state(tmp_path)
    code, _, error = run("ac", tmp_path, monkeypatch, capsys)
    assert code != 0 and "does not reach" in error


def test_wake_not_settled(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "wake.txt", wake_columns(5e-6, 0.3e-6))
    code, _, error = run("wake", tmp_path, monkeypatch, capsys)
    assert code != 0 and "not settled" in error


def bw_inverted(columns):
    columns["vbw"] = 1.8 - columns["vbw"]


def bw_never_falls(columns):
    columns["vbw"] = np.where(columns["time"] < 10e-6, 0.0, 1.8)


def output_drifts(columns):
    columns["voutd"] = columns["voutd"] + 1e4 * np.clip(columns["time"] - 20e-6, 0, None)


def no_ocm3(columns):
    del columns["ocm3"]


@pytest.mark.parametrize("spoil, message", [
    (bw_inverted, "rise before it falls"),
    (bw_never_falls, "exactly once"),
    (output_drifts, "not settled"),
    (no_ocm3, "ocm3"),
])
def test_bw_change_bad_record(tmp_path, monkeypatch, capsys, spoil, message):
    columns = bw_change_columns()
    spoil(columns)
    write_wrdata(tmp_path / "bw_change.txt", columns)
    code, figures, error = run("bw_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert message in error


def test_cm_hold_missing_opamp(tmp_path, monkeypatch, capsys):
    columns = cm_columns((0.0, 0.0, 0.0))
    del columns["ocm2"]
    write_wrdata(tmp_path / "cm_hold.txt", columns)
    code, figures, error = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "ocm2" in error


def test_cm_hold_garbled_value(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "cm_hold.txt", cm_columns((0.01, 0.0, 0.0)))
    lines = (tmp_path / "cm_hold.txt").read_text().splitlines()
    lines[-3] = lines[-3].replace("e", "x", 1)
    (tmp_path / "cm_hold.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "not numeric" in error


def test_cm_hold_too_short(tmp_path, monkeypatch, capsys):
    columns = cm_columns((0.0, 0.0, 0.0))
    keep = columns["time"] < 10e-6
    write_wrdata(tmp_path / "cm_hold.txt", {name: value[keep] for name, value in columns.items()})
    code, _, error = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code != 0 and "step marker" in error


def test_cm_hold_not_settled(tmp_path, monkeypatch, capsys):
    columns = cm_columns((0.0, 0.0, 0.0))
    drift = np.clip(columns["time"] - 2.1e-6, 0, None)
    columns["ocm2"] = columns["ocm2"] + 0.02 * np.exp(-drift / 5e-6)
    write_wrdata(tmp_path / "cm_hold.txt", columns)
    code, _, error = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code != 0 and "ocm2" in error and "not settled" in error


@pytest.mark.parametrize("tau", [1.5e-6, 3.0e-6])
def test_cm_hold_decay(tmp_path, monkeypatch, capsys, tau):
    write_wrdata(tmp_path / "cm_hold.txt", cm_columns((0.0, 0.0, 0.0), tau=tau))
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    for n in (1, 2, 3):
        assert figures[f"tau{n}_us"] == pytest.approx(1e6 * tau, rel=0.01)


def test_cm_hold_margin_from_reference(tmp_path, monkeypatch, capsys):
    # a reference run of 1.5 us at a margin of 2 has an open time constant
    # of 0.75 us, so a sample of 3 us has a loop gain of 0.75
    monkeypatch.setitem(post.CM_DECAY_REFERENCE, "tt", (1.5e-6, 2.0))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    write_wrdata(tmp_path / "cm_hold.txt", cm_columns((0.0, 0.0, 0.0), tau=3e-6))
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["margin_estimate"] == pytest.approx(4 / 3, rel=0.01)
    assert figures["tau_reference_ratio"] == pytest.approx(2.0, rel=0.01)


def test_cm_hold_no_reference_no_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    write_wrdata(tmp_path / "cm_hold.txt", cm_columns((0.0, 0.0, 0.0)))
    code, figures, _ = run("cm_hold", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "margin_estimate" not in figures and "tau3_us" in figures


def test_unknown_bench_and_no_dir(tmp_path, monkeypatch, capsys):
    code, _, error = run("noise", tmp_path, monkeypatch, capsys)
    assert code != 0 and "unknown bench" in error
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["ac"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "ac.txt", ac_columns())
    write_state(tmp_path)
    done = subprocess.run([sys.executable, "-m", "nunrc.post", "ac"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("edge_mhz = 1")

    (tmp_path / "ac.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "nunrc.post", "ac"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""
    assert "no such file" in done.stderr
