# ------------------------------------------------------------------------------
# sensitivity.py  output common-mode sensitivity to device mismatch
# ------------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nunrc.waveform import read_wrdata

CONFIG     = "benches/sensitivity.toml"
CORNERS    = ("tt", "slow")
OUTPUTS    = ("A1", "A2", "A3")
SITES      = ("A1", "A2", "A3", "ROUT")
INJECT_UA  = 0.15                  # iunit of benches/cm_gain.sp
SAMPLES    = 2                     # device bench samples, 100 copies each
CHECK      = 16                    # samples of the direct whole-filter run
GATE_STEP  = 1e-3                  # V, vgstep of benches/cm_devices.sp
DRAIN_STEP = 10e-3                 # V, vdstep of benches/cm_devices.sp

OPERATING_POINT = "build/sensitivity/operating_point.spice"


class SensitivityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Each group's error is turned into an equivalent current at its injection
# site, in the units of the gain matrix: the same current into both outputs of
# an op-amp, or one current into ROUT. Two independent sides give half their
# sum on each side, so a per-device sigma counts 1/sqrt(2). A tail's error
# splits over both sides. The replica's two halves both feed ROUT.
#
# A cascode's threshold error moves the node below it, so its current error is
# that error times the drain conductance of the folding source or the sink.
# The pair's drain conductance is left out, because the tail holds the sum of
# the pair currents and the pair's part of the change is differential.
def _cascode(sigma):
    return math.hypot(sigma["casp_vt"] * sigma["fold_gds"], sigma["casn_vt"] * sigma["sink_gds"])


GROUP_RULES = {
    "folding sources": lambda s: s["fold"] / math.sqrt(2),
    "sinks":           lambda s: s["sink"] / math.sqrt(2),
    "tail":            lambda s: s["tail"] / 2,
    "input pair":      lambda s: s["tail_gds"] * s["pair_vt"] / math.sqrt(2) / 2,
    "cascodes":        lambda s: _cascode(s) / math.sqrt(2),
}

REPLICA_RULES = {
    "folding sources": lambda s: s["fold"] * math.sqrt(2),
    "sinks":           lambda s: s["sink"] * math.sqrt(2),
    "tail":            lambda s: s["rtail"],
    "input devices":   lambda s: s["rtail_gds"] * s["rpair_vt"] / math.sqrt(2),
    "cascodes":        lambda s: _cascode(s) * math.sqrt(2),
    "error amplifier": lambda s: s["ea_vos"] / s["rload"],
}


def equivalent_currents(sigma):
    """Return {group: (site, uA)} from the device figures of one corner.

    sigma holds currents in uA, thresholds and offsets in V, conductances in
    uA/V and rload in MOhm, so that every result is in uA.
    """
    groups = {}
    try:
        for name, rule in REPLICA_RULES.items():
            groups[f"replica {name}"] = ("ROUT", rule(sigma))
        for opamp in OUTPUTS:
            for name, rule in GROUP_RULES.items():
                groups[f"{opamp} {name}"] = (opamp, rule(sigma))
    except KeyError as missing:
        raise SensitivityError(f"device figure {missing} is missing") from None
    return groups


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------
def contributions(gain, groups):
    """Return {group: {output: mV}}, each group's sigma at each output.

    gain maps (output, site) to mV/uA and groups maps a group to its site and
    its equivalent current sigma in uA.
    """
    shares = {}
    for group, (site, current) in groups.items():
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
            raise SensitivityError(f"{group}: sigma {current!r} is not a finite, non-negative current")
        shares[group] = {}
        for output in OUTPUTS:
            if (output, site) not in gain:
                raise SensitivityError(f"{group}: no gain from {site} to {output}")
            value = gain[output, site]
            if not math.isfinite(value):
                raise SensitivityError(f"{group}: gain from {site} to {output} is not finite")
            shares[group][output] = abs(value) * current
    return shares


def total(shares):
    """Root sum of squares of every group's sigma, per output."""
    if not shares:
        raise SensitivityError("no groups")
    return {output: math.sqrt(sum(share[output] ** 2 for share in shares.values())) for output in OUTPUTS}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def signoff(arguments):
    command = ["signoff", "sim", CONFIG, *arguments]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)ERROR|fatal", done.stdout):
        sys.stderr.write(done.stderr)
        raise SensitivityError(f"signoff sim {arguments[0]} failed")


def run_gain(out, jobs):
    codes = ",".join(["0"] + [f"{code}{site}" for site in range(1, 5) for code in ("", "-")])
    signoff(["cm_gain", "--corner", ",".join(CORNERS), "--at", f"inject={codes}", "--samples", "0", "-j", str(jobs), "--out", str(out)])


def run_check(out, jobs, samples):
    signoff(["cm_gain", "--corner", ",".join(CORNERS), "--samples", str(samples), "-j", str(jobs), "--out", str(out)])


def read_check(folder, corner):
    """Return (samples, sigma, mean) per output from the direct mismatch run."""
    rows = []
    for path in sorted(Path(folder, "spec", "cm_gain").glob(f"{corner}_sample_*")):
        data = read_wrdata(path / "cm_gain.txt")
        rows.append([data[f"ocm{number}"][-1] for number in range(1, len(OUTPUTS) + 1)])
    if len(rows) < 2:
        raise SensitivityError(f"{folder}: fewer than two mismatch samples at {corner}")
    rows = np.array(rows)
    sigma = dict(zip(OUTPUTS, np.std(rows, axis=0, ddof=1)))
    mean = dict(zip(OUTPUTS, np.mean(rows, axis=0)))
    return len(rows), sigma, mean


def run_devices(out, jobs, corner):
    signoff(["cm_devices", "--corner", corner, "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)])


# ------------------------------------------------------------------------------
# Gain matrix
# ------------------------------------------------------------------------------
def read_gain_runs(folder, corner):
    """Return {inject code: last row of cm_gain.txt} for one corner."""
    runs = {}
    for path in sorted(Path(folder, "spec", "cm_gain").glob(f"{corner}_inject_*")):
        code = int(round(float(path.name.rsplit("_", 1)[1])))
        data = read_wrdata(path / "cm_gain.txt")
        runs[code] = {name: column[-1] for name, column in data.items()}
    missing = [code for code in range(-4, 5) if code not in runs]
    if missing:
        raise SensitivityError(f"{folder}: no cm_gain run at {corner} for inject {missing}")
    return runs


def gain_matrix(runs, inject_ua=INJECT_UA):
    """Return (gain, linearity, mean) from the runs of one corner.

    gain maps (output, site) to mV/uA from the two signs, linearity to the gap
    between the two one-sided slopes in mV/uA, and mean maps each output to
    its nominal offset in mV.
    """
    gain, linearity = {}, {}
    mean = {output: runs[0][f"ocm{number}"] for number, output in enumerate(OUTPUTS, start=1)}
    middle = runs[0]["v(vdda)"] / 2
    mean["TAP"] = 1e3 * (runs[0]["v(xdut.xbias.tap)"] - middle)
    mean["ROUT"] = 1e3 * (runs[0]["v(xdut.xbias.rout)"] - middle)
    for number, output in enumerate(OUTPUTS, start=1):
        column = f"ocm{number}"
        for code, site in enumerate(SITES, start=1):
            up = (runs[code][column] - runs[0][column]) / inject_ua
            down = (runs[0][column] - runs[-code][column]) / inject_ua
            gain[output, site] = (up + down) / 2
            linearity[output, site] = abs(up - down)
    return gain, linearity, mean


def write_operating_point(row, path):
    vdd = row["v(vdda)"]
    values = {
        "op_vbn":    row["v(xdut.vbn)"],
        "op_vbp":    row["v(xdut.vbp)"],
        "op_vbnc":   row["v(xdut.vbnc)"],
        "op_vbpc":   row["v(xdut.vbpc)"],
        "op_vtap":   row["v(xdut.xbias.tap)"],
        "op_vrtail": row["v(xdut.xbias.rtail)"],
        "op_veaout": row["v(xdut.xbias.eaout)"],
        "op_vtail":  row["v(xdut.xa2.tail)"],
        "op_vfold":  row["v(xdut.xa2.foldp)"],
        "op_vsink":  row["v(xdut.xa2.sinkp)"],
        "op_vout":   vdd / 2 + row["ocm2"] / 1e3,
        "op_vin":    vdd / 2,
    }
    lines = ["* operating point of A2 and the bias block, nominal cm_gain run"]
    lines += [f".param {name:<10} = {value:.7g}" for name, value in values.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------
def read_print_all(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    if not values:
        raise SensitivityError(f"{path}: no values")
    return values


def _copies(values, prefix):
    keys = sorted(key for key in values if key.startswith(prefix) and key.endswith(".vmeas#branch"))
    return keys


def device_figures(folder, corner):
    """Return the per-group figures of equivalent_currents from the device runs."""
    runs = sorted(Path(folder, "spec", "cm_devices").glob(f"{corner}_sample_*"))
    if not runs:
        raise SensitivityError(f"{folder}: no cm_devices run at {corner}")

    current, gm, gds, offset, rload = {}, {}, {}, [], []
    groups = ("fold", "sink", "tail", "rtail", "pair", "rpair", "casp", "casn")
    for run in runs:
        nominal = read_print_all(run / "devices_nominal.txt")
        gate = read_print_all(run / "devices_gate.txt")
        drain = read_print_all(run / "devices_drain.txt")
        for group in groups:
            keys = _copies(nominal, f"v.x{group}.")
            if not keys:
                raise SensitivityError(f"{run}: no copies of {group}")
            base = np.array([nominal[key] for key in keys])
            current.setdefault(group, []).extend(base)
            gm.setdefault(group, []).extend((np.array([gate[key] for key in keys]) - base) / GATE_STEP)
            gds.setdefault(group, []).extend((np.array([drain[key] for key in keys]) - base) / DRAIN_STEP)
        tap = nominal["tap"]
        offset.extend(value - tap for key, value in nominal.items() if re.fullmatch(r"xea(\.x\d+)+\.rout", key))
        rload.append(1.0 / abs(nominal["vload#branch"]))

    figures = {}
    for group in groups:
        amps = np.abs(np.array(current[group]))
        slope = np.abs(np.array(gm[group]))
        figures[group] = 1e6 * np.std(amps, ddof=1)
        figures[f"{group}_vt"] = np.std((amps - amps.mean()) / slope, ddof=1)
        figures[f"{group}_gm"] = 1e6 * slope.mean()
        figures[f"{group}_gds"] = 1e6 * np.abs(np.array(gds[group])).mean()
        figures[f"{group}_ua"] = 1e6 * amps.mean()
    figures["ea_vos"] = np.std(offset, ddof=1)
    figures["rload"] = np.mean(rload) / 1e6
    figures["copies"] = len(current["fold"])
    return figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def corner_table(corner, gain, linearity, mean, groups, shares, figures, check=None):
    lines = [f"Corner {corner}", ""]
    lines.append("(a) Output common mode per injected current (mV/uA), into both outputs of an op-amp or into ROUT")
    lines.append(f"{'Output':<8}" + "".join(f"{site:>10}" for site in SITES) + f"{'mean (mV)':>12}")
    for output in OUTPUTS:
        lines.append(f"{output:<8}" + "".join(f"{gain[output, site]:>10.1f}" for site in SITES) + f"{mean[output]:>12.1f}")
    lines.append(f"replica nodes against VDDA/2: TAP {mean['TAP']:.1f} mV, ROUT {mean['ROUT']:.1f} mV")
    offset_ua = 1e-3 * (mean["TAP"] - mean["ROUT"]) / figures["rload"]
    lines.append(f"error amplifier's own offset as a current into ROUT: {offset_ua:.3f} uA, giving "
                 + ", ".join(f"{output} {gain[output, 'ROUT'] * offset_ua:.1f} mV" for output in OUTPUTS))
    worst = max(linearity, key=linearity.get)
    largest = max(abs(gain[worst[0], site]) for site in SITES)
    lines.append(f"largest gap between the slopes of +/-{INJECT_UA:g} uA: {linearity[worst]:.2f} mV/uA "
                 f"({worst[1]} to {worst[0]}, {100 * linearity[worst] / largest:.1f} % of that output's largest gain)")
    lines.append("")
    lines.append("(b) Sigma of each output common mode by device group (mV)")
    lines.append(f"{'Group':<28}{'Site':>6}{'I (uA)':>9}" + "".join(f"{output:>8}" for output in OUTPUTS))
    for group, (site, current) in groups.items():
        lines.append(f"{group:<28}{site:>6}{current:>9.4f}" + "".join(f"{shares[group][output]:>8.1f}" for output in OUTPUTS))
    rss = total(shares)
    lines.append(f"{'total (root sum of squares)':<43}" + "".join(f"{rss[output]:>8.1f}" for output in OUTPUTS))
    replica = {output: math.sqrt(sum(share[output] ** 2 for group, share in shares.items() if group.startswith("replica")))
               for output in OUTPUTS}
    lines.append(f"{'replica and error amplifier':<43}" + "".join(f"{replica[output]:>8.1f}" for output in OUTPUTS))
    if check:
        samples, sigma, sample_mean = check
        lines.append(f"{f'direct run, sigma of {samples} samples':<43}" + "".join(f"{sigma[output]:>8.1f}" for output in OUTPUTS))
        lines.append(f"{f'direct run, mean of {samples} samples':<43}" + "".join(f"{sample_mean[output]:>8.1f}" for output in OUTPUTS))
    lines.append("")
    lines.append(f"device figures ({figures['copies']} copies a group):")
    for group in ("fold", "sink", "tail", "rtail", "pair", "rpair", "casp", "casn"):
        lines.append(f"  {group:<6} I {figures[group + '_ua']:8.2f} uA  sigma I {figures[group]:.4f} uA  "
                     f"sigma VT {1e3 * figures[group + '_vt']:.3f} mV  gm {figures[group + '_gm']:8.1f} uA/V  "
                     f"gds {figures[group + '_gds']:7.2f} uA/V")
    lines.append(f"  error amplifier offset sigma {1e3 * figures['ea_vos']:.3f} mV, RLOAD {1e3 * figures['rload']:.2f} kOhm")
    return "\n".join(lines)


def corner_result(out, corner, jobs, reuse, check):
    runs = read_gain_runs(out / "gain", corner)
    gain, linearity, mean = gain_matrix(runs)
    if not reuse:
        write_operating_point(runs[0], OPERATING_POINT)
        run_devices(out / f"devices_{corner}", jobs, corner)
    figures = device_figures(out / f"devices_{corner}", corner)
    groups = equivalent_currents(figures)
    shares = contributions(gain, groups)
    checked = read_check(out / "check", corner) if check else None
    return corner_table(corner, gain, linearity, mean, groups, shares, figures, checked)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output common-mode sensitivity table")
    parser.add_argument("--out", default="build/sensitivity")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--check", type=int, default=CHECK, help="samples of the direct mismatch run, 0 for none")
    parser.add_argument("--reuse", action="store_true", help="print the table from the runs already in --out")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if not args.reuse:
            run_gain(out / "gain", args.jobs)
            if args.check:
                run_check(out / "check", args.jobs, args.check)
        tables = [corner_result(out, corner, args.jobs, args.reuse, args.check) for corner in CORNERS]
    except (SensitivityError, OSError, ValueError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    text = "\n\n".join(tables)
    (out / "table.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
