# ------------------------------------------------------------------------------
# test_model_records.py  model record function tests
# ------------------------------------------------------------------------------
import math

import pytest

from nunrc import model_records as records
from nunrc.model_records import RecordError


def test_half_gain_point_of_the_limit():
    assert 1 / math.cosh(records.HALF_GAIN_X) ** 2 == pytest.approx(0.5, rel=1e-12)


def test_output_limit_from_half_gain_level():
    assert records.output_limit(1.294, 1.8) == pytest.approx(0.394 / 0.88137, rel=1e-4)
    assert records.output_limit(1.164, 1.62) == pytest.approx(0.354 / 0.88137, rel=1e-4)


@pytest.mark.parametrize("level", [0.85, 1.9])
def test_output_limit_rejects_a_level_outside_the_upper_half(level):
    with pytest.raises(RecordError):
        records.output_limit(level, 1.8)


def test_echoed_value_takes_the_last_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("half_gain_v = 1.2\nother = 3\nhalf_gain_v = 1.294\n")
    assert records.echoed_value(log, "half_gain_v") == pytest.approx(1.294)


@pytest.mark.parametrize("text", ["other = 3\n", "half_gain_v = 1.2x\n", "half_gain_v = nan\n"])
def test_echoed_value_rejects_missing_or_garbled_lines(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        records.echoed_value(log, "half_gain_v")


def test_echoed_value_needs_the_log(tmp_path):
    with pytest.raises(RecordError):
        records.echoed_value(tmp_path / "run.log", "half_gain_v")


def test_section_is_replaced(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text(f"Head\n\n{records.BEGIN}\n\nold\n\n{records.END}\n\nTail\n")
    records.write_section("new", notes)
    records.write_section("newer", notes)
    assert notes.read_text() == f"Head\n\n{records.BEGIN}\n\nnewer\n\n{records.END}\n\nTail\n"


def test_section_needs_its_markers(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text(f"Head\n\n{records.BEGIN}\n\nold\n")
    with pytest.raises(RecordError):
        records.write_section("new", notes)


def test_table_columns_are_aligned():
    text = records.table(["Corner", "R"], [["tt", "166.1"], ["slow", "83.4"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "======  ====="
    assert lines[3] == "tt      166.1"
