# ------------------------------------------------------------------------------
# test_flow.py  OpenROAD flow report parsing tests
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("nunrc_wake_flow", ROOT / "flow" / "nunrc_wake_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def router_log(count):
    return (
        "[INFO DRT-0195] Start 1st optimization iteration.\n"
        "[INFO DRT-0199]   Number of violations = 7.\n"
        "[INFO DRT-0195] Start 2nd optimization iteration.\n"
        f"[INFO DRT-0199]   Number of violations = {count}.\n"
        "[INFO DRT-0198] Complete detail routing.\n"
    )


# ------------------------------------------------------------------------------
# DRC report
# ------------------------------------------------------------------------------
def test_drc_probe_report_counts_three():
    # router stopped after its first pass on this design, so three violations remain
    report = (CASES / "route_drc_probe.rpt").read_text()
    assert flow.drc_violations(report, router_log(3)) == 3


def test_drc_clean_report_is_zero():
    assert flow.drc_violations("", router_log(0)) == 0


def test_drc_empty_report_against_violating_router_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", router_log(2))


def test_drc_router_log_without_count_fails():
    report = (CASES / "route_drc_probe.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report, "[INFO DRT-0198] Complete detail routing.\n")


def test_drc_truncated_report_fails():
    lines = (CASES / "route_drc_probe.rpt").read_text().splitlines()
    with pytest.raises(flow.FlowError):
        flow.drc_violations("\n".join(lines[:-1]), router_log(3))


def test_drc_garbled_box_fails():
    report = (CASES / "route_drc_probe.rpt").read_text().replace("on Layer met1", "on met1", 1)
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report, router_log(3))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Timing log
# ------------------------------------------------------------------------------
def test_slow_timing_log_known_slacks():
    setup, hold = flow.worst_slacks((CASES / "sta_slow.log").read_text())
    assert setup == pytest.approx(77.1110)
    assert hold == pytest.approx(0.6248)


def test_negative_slack_keeps_sign():
    setup, hold = flow.worst_slacks("worst slack max -0.0420\nworst slack min -1.5000\n")
    assert (setup, hold) == (-0.042, -1.5)


@pytest.mark.parametrize("log", [
    "worst slack max 77.1110\n",
    "worst slack min 0.6248\n",
    "",
    "worst slack max 77.1110\nworst slack min INF\n",
    "worst slack max 77.11x\nworst slack min 0.6248\n",
    "worst slack max 77.1110\nworst slack max 70.0\nworst slack min 0.6248\n",
])
def test_incomplete_or_garbled_timing_log_fails(log):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(log)


@pytest.mark.parametrize("slow, fast", [
    ((77.1, 0.62), (78.9, 0.17)),
    ((78.9, 0.17), (77.1, 0.62)),
])
def test_worst_over_corners_in_both_orders(slow, fast):
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (77.1, 0.17)


# ------------------------------------------------------------------------------
# Synthesised netlist
# ------------------------------------------------------------------------------
GATED = """module nunrc_wake (CLK, PD);
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK),
    .GATE(clock_enable),
    .GCLK(gated_clock));
  sky130_fd_sc_hd__dfstp_1 \\release_sync[0]$_DFF_PP1_  (.CLK(gated_clock));
endmodule
"""

LATCHED = """module nunrc_wake (CLK, PD);
  sky130_fd_sc_hd__dlxtn_1 _40_ (.D(clock_enable), .GATE_N(CLK), .Q(enable_latch));
  sky130_fd_sc_hd__and2_1 _41_ (.A(CLK), .B(enable_latch), .X(gated_clock));
endmodule
"""


def test_clock_gate_branch_passes():
    flow.check_clock_gate(GATED)


def test_simulation_branch_fails():
    with pytest.raises(flow.FlowError):
        flow.check_clock_gate(LATCHED)


def test_latch_beside_clock_gate_fails():
    with pytest.raises(flow.FlowError):
        flow.check_clock_gate(GATED + LATCHED)
