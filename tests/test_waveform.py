# ------------------------------------------------------------------------------
# test_waveform.py  wrdata reader tests
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nunrc.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "tran.txt",
                 " time  voutd  vind\n 0 1.5 -2e-3\n 1e-9 1.25e-1 3\n 2e-9 -4 0\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "voutd", "vind"]
    np.testing.assert_array_equal(data["voutd"], [1.5, 0.125, -4.0])
    np.testing.assert_array_equal(data["vind"], [-2e-3, 3.0, 0.0])


def test_selects_columns(tmp_path):
    path = write(tmp_path / "a.txt", "frequency gdb other\n1 2 3\n4 5 6\n")
    data = read_wrdata(path, ("gdb", "frequency"))
    assert list(data) == ["gdb", "frequency"]
    np.testing.assert_array_equal(data["gdb"], [2, 5])


def test_complex_vector_pair(tmp_path):
    path = write(tmp_path / "ac.txt", "frequency v(out) v(out)\n1e3 1 -2\n1e4 0.5 0.25\n")
    data = read_wrdata(path)
    np.testing.assert_array_equal(data["v(out)"], [1 - 2j, 0.5 + 0.25j])


def test_ngspice_case():
    # RC of 1 kOhm and 1 nF written by ngspice from wrdata_rc.sp
    data = read_wrdata(CASES / "wrdata_rc.txt", ("frequency", "gdb"))
    assert data["frequency"].size == 41
    expected = -10 * np.log10(1 + (2e-6 * np.pi * data["frequency"]) ** 2)
    np.testing.assert_allclose(data["gdb"], expected, atol=1e-4)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write(tmp_path / "a.txt", "frequency gdb\n1 2\n3 4\n")
    with pytest.raises(WaveformError, match="missing column vind"):
        read_wrdata(path, ("frequency", "vind"))


@pytest.mark.parametrize("row", ["1 abc", "1 nan", "1 inf", "1", "1 2 3"])
def test_garbled_row(tmp_path, row):
    path = write(tmp_path / "a.txt", f"time v\n0 0\n{row}\n2 2\n")
    with pytest.raises(WaveformError, match="line 3"):
        read_wrdata(path)


def test_too_few_rows(tmp_path):
    path = write(tmp_path / "a.txt", "time v\n0 0\n")
    with pytest.raises(WaveformError, match="1 data rows"):
        read_wrdata(path, min_rows=2)


def test_no_header(tmp_path):
    path = write(tmp_path / "a.txt", "0 0\n1 1\n")
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path)


def test_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path / "a.txt", "\n"))


def test_writer_round_trip(tmp_path):
    from nunrc.waveform import write_wrdata
    time = np.linspace(0.0, 1e-6, 7)
    write_wrdata(tmp_path / "round.txt", {"time": time, "vout": 2 * time - 1e-7})
    data = read_wrdata(tmp_path / "round.txt")
    assert list(data) == ["time", "vout"]
    assert np.allclose(data["vout"], 2 * time - 1e-7, rtol=1e-8, atol=1e-20)
