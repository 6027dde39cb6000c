# ------------------------------------------------------------------------------
# test_criterion_bench.py  criterion bench function tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from nunrc import criterion_bench as bench
from nunrc.waveform import write_wrdata


# ------------------------------------------------------------------------------
# Sweep slopes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gain", [-9.2e-6, 1.3e-6])
def test_slope_of_a_known_line(tmp_path, gain):
    sweep = np.linspace(0.89, 0.91, 5)
    write_wrdata(tmp_path / "gmc.txt", {"v-sweep": sweep, "iout": 2e-6 + gain * (sweep - 0.9)})
    assert bench.slope(tmp_path / "gmc.txt", "iout") == pytest.approx(gain, rel=1e-6)


def test_slope_needs_its_column(tmp_path):
    sweep = np.linspace(0.89, 0.91, 5)
    write_wrdata(tmp_path / "gmc.txt", {"v-sweep": sweep, "other": sweep})
    with pytest.raises(bench.BenchError):
        bench.slope(tmp_path / "gmc.txt", "iout")


def test_slope_fails_on_garbled_file(tmp_path):
    (tmp_path / "gmc.txt").write_text(" v-sweep iout\n 0.9 abc\n 0.91 1e-6\n")
    with pytest.raises(ValueError):
        bench.slope(tmp_path / "gmc.txt", "iout")


def test_slope_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        bench.slope(tmp_path / "gmc.txt", "iout")


# ------------------------------------------------------------------------------
# Transient end values
# ------------------------------------------------------------------------------
def test_end_values_keep_each_op_amp(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    settle = 1 - np.exp(-time / 1e-6)
    write_wrdata(tmp_path / "run.txt", {
        "time": time,
        "ocm1": 0.90 + 0.1 * settle,
        "ocm2": 0.90 - 0.3 * settle,
        "ocm3": 0.90 + 0.0 * settle,
    })
    ocm1, ocm2, ocm3 = bench.end_values(tmp_path / "run.txt", 0.5e-6)
    assert ocm1 == pytest.approx(1.00, abs=1e-4)
    assert ocm2 == pytest.approx(0.60, abs=1e-4)
    assert ocm3 == pytest.approx(0.90, abs=1e-9)


def test_end_values_reject_a_short_record(tmp_path):
    time = np.linspace(0, 0.6e-6, 50)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm1": time, "ocm2": time, "ocm3": time})
    with pytest.raises(bench.BenchError):
        bench.end_values(tmp_path / "run.txt", 0.5e-6)


def test_end_values_need_every_op_amp(tmp_path):
    time = np.linspace(0, 10e-6, 100)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm1": time, "ocm3": time})
    with pytest.raises(bench.BenchError):
        bench.end_values(tmp_path / "run.txt", 0.5e-6)


# ------------------------------------------------------------------------------
# Printed values and set-up
# ------------------------------------------------------------------------------
def test_echoed_value_and_its_absence():
    log = "Circuit: x\nru_ohm = 3.5012e+04\nc1_farad = nan\n"
    assert bench.echoed(log, "ru_ohm") == pytest.approx(35012.0)
    with pytest.raises(bench.BenchError):
        bench.echoed(log, "ca_farad")
    with pytest.raises(bench.BenchError):
        bench.echoed(log, "c1_farad")


def test_missing_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_preamble_takes_every_cell_from_signoff(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in bench.BENCH_CELLS))
    env = {"header": "header.spice", "netlist": str(netlist)}
    text = bench.preamble(env, "title")
    assert not any(f"{cell}.spice" in text for cell in bench.BENCH_CELLS)


@pytest.mark.parametrize("absent", ["nunrc_ota", "nunrc_bias", "nunrc_switch", "nunrc_bw_switch"])
def test_preamble_fails_without_a_bench_cell(tmp_path, absent):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n"
                               for cell in bench.BENCH_CELLS if cell != absent))
    env = {"header": "header.spice", "netlist": str(netlist)}
    with pytest.raises(bench.BenchError):
        bench.preamble(env, "title")


# ------------------------------------------------------------------------------
# Outside-run settling
# ------------------------------------------------------------------------------
def test_movement_over_the_last_span(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    ocm3 = 1.5 - 0.6 * np.exp(-time / 10e-6)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm3": ocm3})
    expected = 0.6 * (np.exp(-80e-6 / 10e-6) - np.exp(-100e-6 / 10e-6))
    assert bench.movement(tmp_path / "run.txt", 20e-6) == pytest.approx(expected, rel=1e-2)
    assert bench.movement(tmp_path / "run.txt", 20e-6) < bench.SETTLED_V
    assert bench.movement(tmp_path / "run.txt", 60e-6) > bench.SETTLED_V


def test_movement_sees_a_fall_as_well_as_a_rise(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm3": 0.9 - 0.01 * time / 10e-6})
    assert bench.movement(tmp_path / "run.txt", 5e-6) == pytest.approx(5e-3, rel=2e-2)


def test_movement_rejects_a_short_record(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm3": time})
    with pytest.raises(bench.BenchError):
        bench.movement(tmp_path / "run.txt", 20e-6)


def test_movement_needs_a3(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    write_wrdata(tmp_path / "run.txt", {"time": time, "ocm1": time})
    with pytest.raises(bench.BenchError):
        bench.movement(tmp_path / "run.txt", 5e-6)
