# ------------------------------------------------------------------------------
# sequencer_bench.py  Icarus benches of the wake sequencer
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT         = pathlib.Path(__file__).resolve().parents[1]
RTL          = ROOT / "rtl" / "nunrc_wake.sv"
SYNTHESIS    = ROOT / "flow" / "nunrc_wake_synth.tcl"
MAIN_TB      = ROOT / "benches" / "nunrc_wake_tb.sv"
RESET_TB     = ROOT / "benches" / "nunrc_wake_reset_tb.sv"
POWER_TB     = ROOT / "benches" / "nunrc_wake_power_up_tb.sv"
TOOL_LIMIT_S = 300

# The kit's functional cell models with 1 ns unit delays, so the clock gate
# and the flops it clocks do not race at zero delay.
CELL_FLAGS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def read_summary(text, bench, keys):
    lines = [line.split() for line in text.splitlines()
             if line.split()[:2] == ["summary", bench]]
    if len(lines) != 1:
        raise BenchError(f"{bench} printed {len(lines)} summary lines, expected 1")
    words = lines[0][2:]
    if len(words) % 2:
        raise BenchError(f"{bench} summary is garbled: {' '.join(words)}")
    counts = {}
    for key, value in zip(words[0::2], words[1::2]):
        if not re.fullmatch(r"\d+", value) or key in counts:
            raise BenchError(f"{bench} summary is garbled: {' '.join(words)}")
        counts[key] = int(value)
    missing = [key for key in keys if key not in counts]
    if missing:
        raise BenchError(f"{bench} summary has no {', '.join(missing)}")
    return counts


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run_tool(folder, name, command, env=None):
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True,
                                text=True, timeout=TOOL_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not end within {TOOL_LIMIT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} failed (exit {result.returncode}); see {log}")
    return result.stdout


def compile_bench(folder, name, sources, flags=()):
    image = folder / f"{name}.vvp"
    run_tool(folder, f"{name}_compile",
             ["iverilog", "-g2012", *flags, "-o", str(image), *map(str, sources)])
    return image


def simulate(folder, name, image, bench, keys):
    text = run_tool(folder, name, ["vvp", "-n", str(image)])
    for line in text.splitlines():
        if line.startswith(("case ", "FAIL ")):
            print(f"{name}: {line}", file=sys.stderr)
    return read_summary(text, bench, keys)


def synthesise(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk, WAKE_SYNTH_DIR=str(folder))
    run_tool(folder, "synthesis",
             ["yosys", "-q", "-l", str(folder / "synthesis_yosys.log"), "-c", str(SYNTHESIS)],
             env=env)
    netlist = folder / "nunrc_wake_synth.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")
    models = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise BenchError("environment variable SIGNOFF_DIR is not set") from None
    folder.mkdir(parents=True, exist_ok=True)

    # compile from source
    main_image  = compile_bench(folder, "main", [MAIN_TB, RTL])
    reset_image = compile_bench(folder, "reset", [RESET_TB, RTL])
    power_rtl   = compile_bench(folder, "power_up_rtl", [POWER_TB, RTL])
    cells       = synthesise(folder)
    power_cells = compile_bench(folder, "power_up_cells", [POWER_TB, *cells], CELL_FLAGS)

    # run
    main_counts = simulate(folder, "main", main_image, "nunrc_wake_tb",
                           ["checks", "failures"])
    reset_counts = simulate(folder, "reset", reset_image, "nunrc_wake_reset_tb",
                            ["samples", "unknown"])
    rtl_counts = simulate(folder, "power_up_rtl", power_rtl, "nunrc_wake_power_up_tb",
                          ["checks", "failures"])
    cell_counts = simulate(folder, "power_up_cells", power_cells, "nunrc_wake_power_up_tb",
                           ["checks", "failures"])

    for name, counts, key in [("nunrc_wake_tb", main_counts, "checks"),
                              ("nunrc_wake_reset_tb", reset_counts, "samples"),
                              ("nunrc_wake_power_up_tb", cell_counts, "checks")]:
        if counts[key] == 0:
            raise BenchError(f"{name} made no {key}")

    # The RTL flops see PD only through its rising edge, so the power-up case
    # is judged on the synthesised cells and its RTL result is printed apart.
    print(f"failures = {main_counts['failures'] + cell_counts['failures']}")
    print(f"unknown_outputs = {reset_counts['unknown']}")
    print(f"power_up_rtl_failures = {rtl_counts['failures']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as problem:
        print(f"sequencer bench: {problem}", file=sys.stderr)
        sys.exit(1)
