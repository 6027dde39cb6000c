# ------------------------------------------------------------------------------
# test_op_state.py  operating-point state reader tests
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from nunrc import op_state, post
from nunrc.waveform import WaveformError, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
SOURCE_OUTPUTS = {1: ("y1p", "y1n"), 2: ("y2p", "y2n"), 3: ("outp", "outn")}


def state_columns(supply=1.62, offsets=(0.0123, -0.0456, 0.0789), rout=0.8, tap=0.8025):
    columns = {"point": [0.0], "supply": [supply]}
    for number, offset in enumerate(offsets, start=1):
        columns[f"ocm{number}"] = [supply / 2 + offset]
    columns["rout"] = [rout]
    columns["tap"] = [tap]
    return columns


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


# ------------------------------------------------------------------------------
# Known states
# ------------------------------------------------------------------------------
def test_known_states(tmp_path):
    write_wrdata(tmp_path / "op_state.txt", state_columns())
    figures = op_state.read(tmp_path / "op_state.txt")
    assert list(figures) == ["op_ocm1_mv", "op_ocm2_mv", "op_ocm3_mv", "op_replica_mv"]
    assert figures["op_ocm1_mv"] == pytest.approx(12.3, abs=1e-6)
    assert figures["op_ocm2_mv"] == pytest.approx(-45.6, abs=1e-6)
    assert figures["op_ocm3_mv"] == pytest.approx(78.9, abs=1e-6)
    assert figures["op_replica_mv"] == pytest.approx(-2.5, abs=1e-6)


def test_ngspice_case():
    # states from sources of known value, written by the reader's own deck lines
    deck = (CASES / "op_state_sources.sp").read_text()
    assert op_state.control_lines(SOURCE_OUTPUTS, file_name="op_state_sources.txt") in deck
    figures = op_state.read(CASES / "op_state_sources.txt")
    assert figures["op_ocm1_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["op_ocm2_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["op_ocm3_mv"] == pytest.approx(-100.0, abs=1e-6)
    assert figures["op_replica_mv"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("bench, names", [
    ("op_state", ["op_ocm1_mv", "op_ocm2_mv", "op_ocm3_mv", "op_replica_mv"]),
    ("op_state_a2", ["op_ocm2_mv", "op_replica_mv"]),
    ("op_state_bias", ["op_replica_mv"]),
])
def test_post_variants(tmp_path, monkeypatch, capsys, bench, names):
    write_wrdata(tmp_path / "op_state.txt", state_columns())
    code, figures, _ = run_post(bench, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert list(figures) == names
    if "op_ocm2_mv" in figures:
        assert figures["op_ocm2_mv"] == pytest.approx(-45.6, abs=1e-4)


def test_one_opamp_file(tmp_path, monkeypatch, capsys):
    columns = state_columns()
    del columns["ocm1"], columns["ocm2"]
    write_wrdata(tmp_path / "op_state.txt", columns)
    code, figures, _ = run_post("op_state_a3", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["op_ocm3_mv"] == pytest.approx(78.9, abs=1e-4)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveformError, match="no such file"):
        op_state.read(tmp_path / "op_state.txt")
    code, figures, error = run_post("op_state", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "no such file" in error


@pytest.mark.parametrize("column", ["supply", "ocm2", "rout", "tap"])
def test_missing_column(tmp_path, monkeypatch, capsys, column):
    columns = state_columns()
    del columns[column]
    write_wrdata(tmp_path / "op_state.txt", columns)
    code, figures, error = run_post("op_state", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "missing column" in error and column in error


def test_garbled_line(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "op_state.txt", state_columns())
    lines = (tmp_path / "op_state.txt").read_text().splitlines()
    lines[1] = lines[1].replace("e-01", "x-01", 1)
    (tmp_path / "op_state.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("op_state", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "not numeric" in error


def test_header_only(tmp_path):
    write_wrdata(tmp_path / "op_state.txt", state_columns())
    header = (tmp_path / "op_state.txt").read_text().splitlines()[0]
    (tmp_path / "op_state.txt").write_text(header + "\n")
    with pytest.raises(WaveformError, match="0 data rows"):
        op_state.read(tmp_path / "op_state.txt")


def test_two_rows(tmp_path):
    columns = {name: values * 2 for name, values in state_columns().items()}
    write_wrdata(tmp_path / "op_state.txt", columns)
    with pytest.raises(op_state.StateError, match="one operating point"):
        op_state.read(tmp_path / "op_state.txt")
