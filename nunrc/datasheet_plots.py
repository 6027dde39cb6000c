# ------------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nunrc import response
from nunrc.waveform import WaveformError, read_wrdata

CORNERS    = ("tt", "slow", "fast")
COLOURS    = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE       = (6.4, 4.0)            # inches
DPI        = 100

# run-folder suffix, name, line style and 0.5 dB edge window in MHz
MODES = (
    ("",         "1 MHz",   "-",  (0.7, 1.35)),
    ("_bw_1",    "0.5 MHz", "--", (0.35, 0.675)),
)


def corner_record(spec_dir, bench, corner, columns):
    path = Path(spec_dir) / bench / corner / f"{bench}.txt"
    return read_wrdata(path, columns, min_rows=4)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------
def frequency_response(spec_dir, output, label):
    figure, (whole, passband) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for suffix, mode, style, window in MODES:
        for corner in CORNERS:
            data = corner_record(spec_dir, "ac", corner + suffix, ("frequency", "gdb"))
            frequency, gain = data["frequency"], data["gdb"]
            edge = response.passband_edge(frequency, gain) / 1e6
            name = f"{mode}, {corner}, edge {edge:.3f} MHz"
            whole.semilogx(frequency / 1e6, gain, color=COLOURS[corner], linestyle=style, label=name)
            passband.plot(frequency / 1e6, gain, color=COLOURS[corner], linestyle=style)
        for limit in window:
            passband.axvline(limit, color="grey", linestyle=":")

    whole.set_xlim(0.01, 10)
    whole.set_ylim(-60, 5)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.grid(True, which="both", alpha=0.3)
    whole.legend(fontsize=6, loc="lower left")

    passband.set_xlim(0, 1.6)
    passband.set_ylim(-3, 1)
    passband.set_xlabel("frequency (MHz)")
    passband.grid(True, alpha=0.3)
    passband.set_title("BW high dashed, edge windows dotted", fontsize=8)

    figure.suptitle(f"Frequency response, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wake_up(spec_dir, output, label):
    columns = ("time", "vpd", "vshort", "vready", "voutd", "voutcm")
    figure, (logic, differential, common) = plt.subplots(
        3, 1, figsize=(SIZE[0], 5.2), dpi=DPI, sharex=True,
        gridspec_kw={"height_ratios": [1.2, 1, 1]})

    for corner in CORNERS:
        data = corner_record(spec_dir, "wake", corner, columns)
        time = data["time"] * 1e6
        differential.plot(time, data["voutd"], color=COLOURS[corner], label=corner)
        common.plot(time, data["voutcm"], color=COLOURS[corner])
        if corner == "slow":
            vdd = np.max(data["vpd"])
            for offset, name in enumerate(("vpd", "vshort", "vready")):
                logic.plot(time, data[name] / vdd + 1.5 * (2 - offset), color="black")
            logic.set_yticks([3.5, 2.0, 0.5], ["PD", "INT_SHORT", "READY"])
            logic.set_title("logic at slow", fontsize=8)

    differential.set_ylabel("OUTP - OUTN (V)")
    differential.legend(fontsize=7, loc="lower right")
    common.set_ylabel("common mode (V)")
    common.set_xlabel("time (us)")
    for axis in (logic, differential, common):
        axis.grid(True, alpha=0.3)

    figure.suptitle(f"Power-down release, +0.4 V DC input, COUNT 16, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("spec_dir", help="spec folder of a run, e.g. build/signoff/nunrc/spec")
    parser.add_argument("output_dir")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output_dir)
    try:
        frequency_response(arguments.spec_dir, output / "frequency_response.png", arguments.label)
        wake_up(arguments.spec_dir, output / "wake_up.png", arguments.label)
    except (WaveformError, ValueError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
