# ------------------------------------------------------------------------------
# test_sequencer_bench.py  wake sequencer bench wrapper tests
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nunrc import sequencer_bench as bench

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def test_summary_known_answer():
    text = ("case count_16  INT_SHORT fell on edge 18 of 18\n"
            "summary nunrc_wake_tb checks 78 failures 3\n"
            "benches/nunrc_wake_tb.sv:205: $finish called at 49160000 (1ps)\n")
    counts = bench.read_summary(text, "nunrc_wake_tb", ["checks", "failures"])
    assert counts == {"checks": 78, "failures": 3}


def test_summary_of_another_bench_is_not_taken():
    text = "summary nunrc_wake_reset_tb samples 20 unknown 0\n"
    with pytest.raises(bench.BenchError):
        bench.read_summary(text, "nunrc_wake_tb", ["checks", "failures"])


@pytest.mark.parametrize("line", [
    "summary nunrc_wake_tb checks 78 failures",
    "summary nunrc_wake_tb checks 78 failures x",
    "summary nunrc_wake_tb checks 78 failures -1",
    "summary nunrc_wake_tb checks 78 failures 2 failures 0",
    "summary nunrc_wake_tb checks 78",
])
def test_garbled_summary_fails(line):
    with pytest.raises(bench.BenchError):
        bench.read_summary(line + "\n", "nunrc_wake_tb", ["checks", "failures"])


@pytest.mark.parametrize("text", [
    "",
    "FATAL: nunrc_wake_tb did not finish within 4000 cycles\n",
    "summary nunrc_wake_tb checks 1 failures 0\nsummary nunrc_wake_tb checks 1 failures 0\n",
])
def test_missing_or_repeated_summary_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_summary(text, "nunrc_wake_tb", ["checks", "failures"])


# ------------------------------------------------------------------------------
# Whole bench with broken tools
# ------------------------------------------------------------------------------
def run_bench(tmp_path, tools):
    env = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "-m", "nunrc.sequencer_bench"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=300)


def tool_folder(tmp_path, fake_vvp=None):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("iverilog", "yosys"):
        (tools / name).symlink_to(shutil.which(name))
    if fake_vvp is not None:
        script = tools / "vvp"
        script.write_text("#!/bin/sh\n" + fake_vvp + "\n")
        script.chmod(0o755)
    return tools


@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("yosys") is None,
                    reason="iverilog and yosys are needed to build the benches")
@pytest.mark.parametrize("fake_vvp", [
    None,
    "exit 1",
    "echo 'FATAL: nunrc_wake_tb did not finish within 4000 cycles'",
    "echo 'summary nunrc_wake_tb checks 78 failures'",
])
def test_broken_simulation_prints_no_figure(tmp_path, fake_vvp):
    result = run_bench(tmp_path, tool_folder(tmp_path, fake_vvp))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_compiler_prints_no_figure(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    result = run_bench(tmp_path, tools)
    assert result.returncode != 0
    assert " = " not in result.stdout
