# ------------------------------------------------------------------------------
# test_criterion.py  common-mode criterion tests
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.linalg import expm

from nunrc import criterion, values
from nunrc.criterion import (CriterionError, boundary_product, growth_time_constant,
                             inside_run_time, ladder_network, largest_stable_r,
                             nunrc_network, outside_run_time, poles, ratio_threshold,
                             required_run_time, resistance_for_growth,
                             slowest_time_constant, stable_gmc_range)

Q = criterion.Q_RATIO
OUTPUT_CAP = 0.3e-12


def closed_form_product():
    # positive root of (3 + a)(1 + 2a - q a^2) = 2
    roots = np.roots([-Q, 2 - 3 * Q, 7, 1])
    return max(root.real for root in roots if abs(root.imag) < 1e-12)


# ------------------------------------------------------------------------------
# NUNRC bound
# ------------------------------------------------------------------------------
def test_design_capacitors():
    c1, ca, cb = criterion.filter_capacitors(35e3)
    assert c1 == pytest.approx(7.26e-12, rel=1e-3)
    assert ca == pytest.approx(4.25e-12, rel=1e-3)
    assert cb == ca


def test_drawn_values_from_netlist():
    drawn = values.read_values()
    assert criterion.C1 == pytest.approx(2e-15 * drawn["c1_w"] * drawn["c1_l"], rel=1e-12)
    assert criterion.CA == pytest.approx(2e-15 * drawn["cab_w"] * drawn["cab_l"], rel=1e-12)
    assert criterion.CB == criterion.CA
    assert criterion.RU_NOMINAL == pytest.approx(471 * drawn["ru_l"] + 520, rel=1e-12)
    assert criterion.Q_RATIO == pytest.approx((471 * drawn["rq_l"] + 520) / criterion.RU_NOMINAL)


def test_boundary_product_at_zero_goc():
    assert closed_form_product() == pytest.approx(1.40, abs=0.005)
    assert boundary_product() == pytest.approx(closed_form_product(), rel=1e-6)


def test_bound_scales_with_gmc():
    bound = largest_stable_r(-20e-6, 0.0)
    assert bound == pytest.approx(closed_form_product() / 20e-6, rel=1e-6)
    assert largest_stable_r(-40e-6, 0.0) == pytest.approx(bound / 2, rel=1e-6)


def test_goc_moves_bound_up():
    assert largest_stable_r(-20e-6, 1e-6) > largest_stable_r(-20e-6, 0.0) * 1.05


def test_positive_gmc_is_worse():
    low, high = stable_gmc_range(35e3, 0.0)
    assert low * 35e3 == pytest.approx(-closed_form_product(), rel=1e-5)
    assert 0 < high * 35e3 < 0.2


def test_bound_ignores_capacitors():
    # the boundary pole crosses at s = 0, so capacitance cannot move it
    bound = largest_stable_r(-20e-6, 0.5e-6)
    other = largest_stable_r(-20e-6, 0.5e-6, c1=1e-12, ca=9e-12, cb=2e-12,
                             output_capacitance=(0.1e-12, 0.5e-12, 1e-12), adc_load=0.0)
    assert other == pytest.approx(bound, rel=1e-6)


def test_pole_count():
    assert poles(35e3, -10e-6, 0.0, adc_load=0.0).size == 3
    assert poles(35e3, -10e-6, 0.0).size == 4
    assert poles(35e3, -10e-6, 0.0, output_capacitance=OUTPUT_CAP).size == 6


def test_ratio_threshold_closed_form():
    r = ratio_threshold()
    assert r == pytest.approx(1.93, abs=0.005)
    assert r ** 2 - r / Q - (2 + 1 / Q) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("goc", [0.5e-6, 2e-6])
def test_ratio_threshold_in_model(goc):
    assert math.isinf(largest_stable_r(-1.85 * goc, goc))
    assert math.isinf(largest_stable_r(-1.90 * goc, goc))
    assert math.isfinite(largest_stable_r(-2.0 * goc, goc))
    assert math.isfinite(largest_stable_r(-3.0 * goc, goc))


def test_unstable_at_start():
    with pytest.raises(CriterionError, match="already unstable"):
        largest_stable_r(-20e-6, 0.0, r_min=100e3)


# ------------------------------------------------------------------------------
# Reference ladder, Stability Analysis of Fully Differential Active-RC Filters
# ------------------------------------------------------------------------------
def test_ladder_section_2_pole_crossing():
    assert largest_stable_r(-20e-6, 0.65e-6, model=ladder_network) == pytest.approx(175e3, rel=0.03)
    assert poles(100e3, -20e-6, 0.65e-6, model=ladder_network).size == 3


def test_ladder_section_3_largest_r():
    assert largest_stable_r(-20.6e-6, 0.67e-6, model=ladder_network) == pytest.approx(170e3, rel=0.03)


def test_ladder_section_2_negative_gmc_limit():
    # section 2 reads -34.5 uA/V from its plot and 33.8 uA/V from its inequality
    low, _ = stable_gmc_range(100e3, 0.65e-6, model=ladder_network)
    assert -34.8e-6 < low < -33.5e-6


@pytest.mark.xfail(strict=False, reason="the reconstructed ladder gives a positive limit "
                   "of 3.00 uA/V against 3.35 uA/V in section 2")
def test_ladder_section_2_positive_gmc_limit():
    _, high = stable_gmc_range(100e3, 0.65e-6, model=ladder_network)
    assert high == pytest.approx(3.35e-6, rel=0.05)


# ------------------------------------------------------------------------------
# Time constants and run lengths
# ------------------------------------------------------------------------------
def growth_from_transient(resistance, gmc, goc, span):
    g, c = nunrc_network(resistance, gmc, goc, output_capacitance=OUTPUT_CAP)
    state = np.ones(6)
    step = expm(-np.linalg.solve(c, g) * span)
    first = step @ state
    second = step @ first
    return span / np.log(np.linalg.norm(second) / np.linalg.norm(first))


def test_growth_time_constant_matches_transient():
    bound = largest_stable_r(-20e-6, 1e-6, output_capacitance=OUTPUT_CAP)
    tau = growth_time_constant(1.5 * bound, -20e-6, 1e-6, output_capacitance=OUTPUT_CAP)
    assert 1e-6 < tau < 100e-6
    assert growth_from_transient(1.5 * bound, -20e-6, 1e-6, 10 * tau) == pytest.approx(tau, rel=1e-3)


def test_slowest_time_constant_near_plan():
    # |Gmc| R = 0.7 keeps the slowest common-mode time constant near 1.5 us
    tau = slowest_time_constant(35e3, -0.7 / 35e3, 1e-6, output_capacitance=OUTPUT_CAP)
    assert 1.2e-6 < tau < 2.0e-6
    g, c = nunrc_network(35e3, -0.7 / 35e3, 1e-6, output_capacitance=OUTPUT_CAP)
    state = expm(-np.linalg.solve(c, g) * 20e-6) @ np.ones(6)
    later = expm(-np.linalg.solve(c, g) * 30e-6) @ np.ones(6)
    assert 10e-6 / np.log(np.linalg.norm(state) / np.linalg.norm(later)) == pytest.approx(tau, rel=0.01)


def test_run_length_rules():
    gmc, goc = -20e-6, 1e-6
    bound = largest_stable_r(gmc, goc)
    outside, inside = 1.5 * bound, 0.5 * bound
    assert outside_run_time(outside, gmc, goc) == pytest.approx(8 * growth_time_constant(outside, gmc, goc))
    assert inside_run_time(inside, gmc, goc) == pytest.approx(5 * slowest_time_constant(inside, gmc, goc))
    assert required_run_time(outside, gmc, goc) == outside_run_time(outside, gmc, goc)
    assert required_run_time(inside, gmc, goc) == inside_run_time(inside, gmc, goc)


def test_time_constants_refuse_wrong_side():
    bound = largest_stable_r(-20e-6, 1e-6)
    with pytest.raises(CriterionError, match="inside"):
        growth_time_constant(0.9 * bound, -20e-6, 1e-6)
    with pytest.raises(CriterionError, match="outside"):
        slowest_time_constant(1.1 * bound, -20e-6, 1e-6)


def test_resistance_for_growth():
    gmc, goc = -20e-6, 1e-6
    resistance = resistance_for_growth(gmc, goc, 10e-6)
    assert resistance > largest_stable_r(gmc, goc)
    assert growth_time_constant(resistance, gmc, goc) == pytest.approx(10e-6, rel=1e-6)
    assert outside_run_time(resistance, gmc, goc) == pytest.approx(80e-6, rel=1e-6)
    with pytest.raises(CriterionError, match="no right-half-plane"):
        resistance_for_growth(-1.5e-6, 1e-6)


def test_margin():
    assert criterion.margin(35e3, -20e-6, 0.0) == pytest.approx(closed_form_product() / 0.7, rel=1e-6)
    assert math.isinf(criterion.margin(35e3, -1e-6, 1e-6))
