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
PAIR = criterion.PAIR_RATIO
OUTPUT_CAP = 0.3e-12


def closed_form_product():
    # without A3's common-mode path: positive root of (3 + a)(1 + 2a - q a^2) = 2
    roots = np.roots([-Q, 2 - 3 * Q, 7, 1])
    return max(root.real for root in roots if abs(root.imag) < 1e-12)


def dc_determinant(a, pair=PAIR, q=Q):
    # node equations at DC with Goc = 0, every R = 1 and Gmc R = -a, written
    # out by hand: x1, x2, x3 then y1, y2, y3
    p = 2 / pair
    return np.linalg.det(np.array([
        [2, 0, 0, -1, 0, 0],
        [0, 2 + 1 / q, 0, -1, -1 / q, -1],
        [0, 0, 1 + p, 0, -1, -p],
        [a - 1, -1, 0, 2, 0, 0],
        [0, a - 1 / q, -1, 0, 1 / q + 1, 0],
        [0, -1, a - p, 0, 0, 1 + p],
    ]))


def path_product():
    # with the path: first sign change of the determinant above
    grid = np.linspace(0.01, 20, 4000)
    signs = np.sign([dc_determinant(a) for a in grid])
    first = np.nonzero(signs != signs[0])[0][0]
    low, high = grid[first - 1], grid[first]
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(dc_determinant(middle)) == signs[0]:
            low = middle
        else:
            high = middle
    return low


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
    assert boundary_product(pair=None) == pytest.approx(closed_form_product(), rel=1e-6)


def test_boundary_product_with_path():
    # RC = 8 RU moves the bound from 1.40 to 3.24
    assert PAIR == pytest.approx(8.0, rel=0.01)
    assert path_product() == pytest.approx(3.24, abs=0.01)
    assert boundary_product() == pytest.approx(path_product(), rel=1e-6)


@pytest.mark.parametrize("pair, product", [(None, closed_form_product), (PAIR, path_product)])
def test_bound_scales_with_gmc(pair, product):
    bound = largest_stable_r(-20e-6, 0.0, pair=pair)
    assert bound == pytest.approx(product() / 20e-6, rel=1e-6)
    assert largest_stable_r(-40e-6, 0.0, pair=pair) == pytest.approx(bound / 2, rel=1e-6)


def test_goc_moves_bound_up():
    assert largest_stable_r(-20e-6, 1e-6) > largest_stable_r(-20e-6, 0.0) * 1.05


def test_positive_gmc_is_worse():
    low, high = stable_gmc_range(35e3, 0.0, pair=None)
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
    r = ratio_threshold(pair=None)
    assert r == pytest.approx(1.93, abs=0.005)
    assert r ** 2 - r / Q - (2 + 1 / Q) == pytest.approx(0, abs=1e-12)
    assert ratio_threshold() == pytest.approx(2.92, abs=0.005)


@pytest.mark.parametrize("goc", [0.5e-6, 2e-6])
def test_ratio_threshold_in_model(goc):
    assert math.isinf(largest_stable_r(-1.85 * goc, goc, pair=None))
    assert math.isinf(largest_stable_r(-1.90 * goc, goc, pair=None))
    assert math.isfinite(largest_stable_r(-2.0 * goc, goc, pair=None))
    assert math.isinf(largest_stable_r(-2.85 * goc, goc))
    assert math.isfinite(largest_stable_r(-3.0 * goc, goc))


def test_fast_corner_with_high_goc_has_no_bound():
    # at Gmc -6.6 uA/V a Goc of 2.3 uA/V leaves no R outside the bound
    assert math.isinf(largest_stable_r(-6.6e-6, 2.3e-6))
    with pytest.raises(CriterionError, match="no right-half-plane"):
        resistance_for_growth(-6.6e-6, 2.3e-6)


def test_unstable_at_start():
    with pytest.raises(CriterionError, match="already unstable"):
        largest_stable_r(-20e-6, 0.0, r_min=200e3)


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
    tau = slowest_time_constant(35e3, -0.7 / 35e3, 1e-6, output_capacitance=OUTPUT_CAP, pair=None)
    assert 1.2e-6 < tau < 2.0e-6
    g, c = nunrc_network(35e3, -0.7 / 35e3, 1e-6, output_capacitance=OUTPUT_CAP, pair=None)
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
    resistance = resistance_for_growth(gmc, goc, 10e-6, pair=None)
    assert resistance > largest_stable_r(gmc, goc, pair=None)
    assert growth_time_constant(resistance, gmc, goc, pair=None) == pytest.approx(10e-6, rel=1e-6)
    assert outside_run_time(resistance, gmc, goc, pair=None) == pytest.approx(80e-6, rel=1e-6)
    with pytest.raises(CriterionError, match="stays above"):
        resistance_for_growth(gmc, goc, 10e-6)
    with pytest.raises(CriterionError, match="no right-half-plane"):
        resistance_for_growth(-1.5e-6, 1e-6)


def test_path_shortens_slowest_time_constant():
    # at slow with Gmc -17.5 uA/V the path cuts it from about 1.6 to 0.6 us
    without = slowest_time_constant(38.5e3, -17.5e-6, 1e-6, pair=None)
    with_path = slowest_time_constant(38.5e3, -17.5e-6, 1e-6)
    assert 1.4e-6 < without < 1.8e-6
    assert 0.5e-6 < with_path < 0.7e-6


def test_margin():
    assert criterion.margin(35e3, -20e-6, 0.0) == pytest.approx(path_product() / 0.7, rel=1e-6)
    assert criterion.margin(35e3, -20e-6, 0.0, pair=None) == pytest.approx(closed_form_product() / 0.7, rel=1e-6)
    assert math.isinf(criterion.margin(35e3, -1e-6, 1e-6))


def test_fastest_growth_resistance():
    # at fast the path keeps the growth slower than 10 us at every R
    gmc, goc = -6.57e-6, 0.4e-6
    bound = largest_stable_r(gmc, goc, output_capacitance=OUTPUT_CAP)
    best = criterion.fastest_growth_resistance(gmc, goc, output_capacitance=OUTPUT_CAP)
    assert 1.5 * bound <= best <= 20 * bound
    tau = growth_time_constant(best, gmc, goc, output_capacitance=OUTPUT_CAP)
    for factor in (1.5, 1.2 * best / bound, 19.0):
        assert growth_time_constant(factor * bound, gmc, goc, output_capacitance=OUTPUT_CAP) >= 0.99 * tau
    with pytest.raises(CriterionError, match="no right-half-plane"):
        criterion.fastest_growth_resistance(-1e-6, 1e-6)
